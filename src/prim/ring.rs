//! Guard rings: a closed loop of tap, contacted on li1 and met1, around a drawn cell.

use super::tap::{contact_row, Run, STRIP_END_MARGINS};
use super::{check_cell_name, Drawn};
use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::tech::sky130::*;
use crate::units::{fmt_um, Nm};
use serde_json::json;
use std::fmt;
use std::str::FromStr;

/// Tap strip across: a contact with its tap enclosure on both sides.
pub const TAP_WIDTH: Nm = LICON_1_SIZE + 2 * LICON_5C_DIFF_ENCLOSURE_ONE_WAY;
/// Inner cell to the ring's tap. The ring's implant must keep nsdm.1/psdm.1 spacing from any implant
/// at the inner cell's edge, which is wider than difftap.3, li.3 or m1.2.
pub const GAP: Nm = NSD_PSD_5A_ENCLOSES_DIFF + NSD_PSD_1_SPACE;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    /// p-tap in the substrate
    Ptap,
    /// n-tap in an n-well that covers the whole inner cell
    Ntap,
}

impl FromStr for RingKind {
    type Err = Error;
    fn from_str(text: &str) -> Result<Self, Error> {
        match text {
            "ptap" => Ok(RingKind::Ptap),
            "ntap" => Ok(RingKind::Ntap),
            _ => Err(Error::param("kind", text, "ptap or ntap")),
        }
    }
}

impl fmt::Display for RingKind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            RingKind::Ptap => "ptap",
            RingKind::Ntap => "ntap",
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ring {
    pub kind: RingKind,
    /// The ring's net where it is not the inner cell's bulk.
    pub net: Option<String>,
}

fn inside_any(rect: &Rect, wells: &[Rect]) -> bool {
    wells
        .iter()
        .any(|w| w.x0 <= rect.x0 && rect.x1 <= w.x1 && w.y0 <= rect.y0 && rect.y1 <= w.y1)
}

impl Ring {
    pub fn new(kind: RingKind) -> Self {
        Ring { kind, net: None }
    }

    pub fn with_net(mut self, net: &str) -> Self {
        self.net = Some(net.to_string());
        self
    }

    /// The ring's net. A p-tap ring shares the substrate with the inner cell's p-taps, and an
    /// n-tap ring's well takes in the inner n-wells, so where the inner cell taps the same body the
    /// ring is on its bulk net, because LVS sees one net there whatever the labels say.
    fn net_for(&self, inner: &Drawn) -> Result<(String, bool), Error> {
        let wells: Vec<Rect> = inner.cell.on(NWELL).map(|s| s.rect).collect();
        let taps: Vec<Rect> = inner.cell.on(TAP).map(|s| s.rect).collect();
        let shares = match self.kind {
            RingKind::Ptap => taps.iter().any(|t| !inside_any(t, &wells)),
            RingKind::Ntap => {
                let open = inner
                    .cell
                    .shapes
                    .iter()
                    .find(|s| (s.layer == DIFF || s.layer == TAP) && !inside_any(&s.rect, &wells));
                if let Some(shape) = open {
                    return Err(Error::param(
                        "kind",
                        self.kind,
                        format!(
                            "an n-tap ring's well covers the whole inner cell, and {} at ({}, {}) um lies outside the inner n-wells",
                            shape.layer.name,
                            fmt_um(shape.rect.x0),
                            fmt_um(shape.rect.y0)
                        ),
                    ));
                }
                taps.iter().any(|t| inside_any(t, &wells))
            }
        };
        if shares {
            let bulk = inner.intent["bulk"].as_str().ok_or_else(|| {
                Error::param("around", &inner.cell.name, "the inner cell taps the ring's body but its intent names no bulk")
            })?;
            if let Some(net) = self.net.as_deref().filter(|n| *n != bulk) {
                return Err(Error::param(
                    "net",
                    net,
                    format!("the ring and the body tap of {} are one net through the {}, so the ring is on {bulk}", inner.cell.name, self.body()),
                ));
            }
            return Ok((bulk.to_string(), false));
        }
        let net = self.net.clone().unwrap_or_else(|| match self.kind {
            RingKind::Ptap => "VSUB".into(),
            RingKind::Ntap => "VDD".into(),
        });
        if inner.netlist.ports.contains(&net) {
            return Err(Error::param(
                "net",
                &net,
                format!("{net} is a port of {} and would be joined to the {}", inner.cell.name, self.body()),
            ));
        }
        Ok((net, true))
    }

    fn body(&self) -> &'static str {
        match self.kind {
            RingKind::Ptap => "substrate",
            RingKind::Ntap => "n-well",
        }
    }

    /// The inner cell placed inside a closed ring, as the cell `name`. Its ports are the inner
    /// cell's ports and, where the ring is not on the inner bulk, the ring's net.
    pub fn around(&self, inner: &Drawn, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        if name == inner.cell.name {
            return Err(Error::param("out", name, "the ring cell needs a name of its own"));
        }
        let (net, new_port) = self.net_for(inner)?;
        let bbox = inner
            .cell
            .bbox()
            .ok_or_else(|| Error::param("around", &inner.cell.name, "the inner cell has no shapes"))?;

        let mut cell = Cell::new(name);
        for shape in &inner.cell.shapes {
            cell.add(shape.layer, shape.rect, shape.net.as_deref());
        }
        cell.ports = inner.cell.ports.clone();

        let port = draw_loop(&mut cell, bbox, self.kind, &net);
        cell.add_port(&net, MET1, port);

        if let Some((a, b)) = cell.net_clashes(&[TAP, LI, MET1]).into_iter().next() {
            return Err(Error::Io(format!(
                "{name}: the ring's {} at ({}, {}) um would touch net {}",
                a.layer.name,
                fmt_um(a.rect.x0),
                fmt_um(a.rect.y0),
                b.net.or(a.net).unwrap_or_default()
            )));
        }
        cell.to_origin();

        // netlist and intent
        let mut netlist = inner.netlist.clone();
        netlist.name = name.to_string();
        if new_port {
            netlist.ports.push(net.clone());
        }
        netlist.notes.push(format!(
            "{} guard ring on {net} around {}, {} um from its edge",
            match self.kind {
                RingKind::Ptap => "p-tap",
                RingKind::Ntap => "n-tap (in an n-well over the whole cell)",
            },
            inner.cell.name,
            fmt_um(GAP)
        ));
        let mut intent = inner.intent.clone();
        intent["cell"] = json!(name);
        let ring = json!({"kind": self.kind.to_string(), "net": net, "guards": inner.cell.name});
        match intent.get_mut("rings").and_then(|r| r.as_array_mut()) {
            Some(rings) => rings.push(ring),
            None => intent["rings"] = json!([ring]),
        }
        Ok(Drawn { cell, netlist, intent })
    }
}

/// Draws a closed tap loop on `net` at GAP outside `inner`, with its implant, contacts, li1 and met1
/// (and for an n-tap loop its n-well over the whole), and returns the bottom met1 strip.
pub fn draw_loop(cell: &mut Cell, inner: Rect, kind: RingKind, net: &str) -> Rect {
    let outer = inner.grow(GAP + TAP_WIDTH);
    let bottom = Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + TAP_WIDTH);
    let top = Rect::new(outer.x0, outer.y1 - TAP_WIDTH, outer.x1, outer.y1);
    let left = Rect::new(outer.x0, outer.y0, outer.x0 + TAP_WIDTH, outer.y1);
    let right = Rect::new(outer.x1 - TAP_WIDTH, outer.y0, outer.x1, outer.y1);
    let implant = match kind {
        RingKind::Ptap => PSDM,
        RingKind::Ntap => NSDM,
    };
    for strip in [bottom, top, left, right] {
        cell.add(TAP, strip, Some(net));
        cell.add(implant, strip.grow(NSD_PSD_5A_ENCLOSES_DIFF), None);
    }
    if kind == RingKind::Ntap {
        cell.add(NWELL, outer.grow(DIFFTAP_10_NWELL_ENCLOSES_NTAP), Some(net));
    }

    // contacts, li1, mcons and met1 along the middle of every strip
    let inset = LICON_5C_DIFF_ENCLOSURE_ONE_WAY;
    let met1_inset = inset - MET1_4_ENCLOSURE;
    let mut port = None;
    for strip in [bottom, top] {
        let y = strip.y0 + inset;
        contact_row(cell, net, strip.x0, strip.width(), y, Run::Horizontal, STRIP_END_MARGINS);
        cell.add(LI, Rect::new(strip.x0, y, strip.x1, y + LICON_1_SIZE), Some(net));
        let metal = Rect::new(strip.x0, strip.y0 + met1_inset, strip.x1, strip.y1 - met1_inset);
        cell.add(MET1, metal, Some(net));
        port.get_or_insert(metal);
    }
    for strip in [left, right] {
        let x = strip.x0 + inset;
        // clear of the corners, where the top and bottom rows already have contacts
        let (from, length) = (bottom.y1, top.y0 - bottom.y1);
        contact_row(cell, net, from, length, x, Run::Vertical, (LICON_2_SPACE, CT_2_SPACE));
        cell.add(LI, Rect::new(x, strip.y0 + inset, x + LICON_1_SIZE, strip.y1 - inset), Some(net));
        cell.add(
            MET1,
            Rect::new(strip.x0 + met1_inset, strip.y0 + met1_inset, strip.x1 - met1_inset, strip.y1 - met1_inset),
            Some(net),
        );
    }
    port.expect("two horizontal strips")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{um, Dev, Mirror, Pair, Ratio};

    fn mirror() -> Drawn {
        Mirror::wide_swing(Dev::Nfet01v8, Ratio::new(&[1, 1, 1, 1, 1]), um(1.0))
            .with_dummies(1)
            .unwrap()
            .draw("mir_ws")
            .unwrap()
    }

    fn pair(dev: Dev) -> Drawn {
        Pair::new(dev, um(2.0), um(1.0), 4, "ABBA").with_dummies(1).draw("pair").unwrap()
    }

    #[test]
    fn ptap_ring_is_on_the_nmos_bulk() {
        let inner = mirror();
        let ring = Ring::new(RingKind::Ptap).around(&inner, "mir_ws_ring").unwrap();
        assert_eq!(ring.netlist.ports, inner.netlist.ports);
        assert_eq!(ring.netlist.instances, inner.netlist.instances);
        assert_eq!(ring.intent["rings"][0]["net"], "B");
        assert_eq!(ring.intent["cell"], "mir_ws_ring");
        let ring_pins: Vec<_> = ring.cell.ports.iter().filter(|p| p.name == "B" && p.layer == MET1).collect();
        assert_eq!(ring_pins.len(), 1);
    }

    #[test]
    fn ntap_ring_well_takes_in_the_pmos_well() {
        let ring = Ring::new(RingKind::Ntap).around(&pair(Dev::Pfet01v8), "ring_p").unwrap();
        let wells: Vec<Rect> = ring.cell.on(NWELL).map(|s| s.rect).collect();
        let outer = wells.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        assert!(wells.contains(&outer), "one well holds the others");
        for tap in ring.cell.on(TAP) {
            assert!(inside_any(&tap.rect, &wells));
        }
    }

    #[test]
    fn new_ring_net_is_a_port() {
        let inner = pair(Dev::Pfet01v8);
        let ring = Ring::new(RingKind::Ptap).around(&inner, "ring").unwrap();
        assert_eq!(ring.netlist.ports.last().map(String::as_str), Some("VSUB"));
        assert!(ring.cell.ports.iter().any(|p| p.name == "VSUB"));
        let ring = Ring::new(RingKind::Ptap).with_net("GND").around(&inner, "ring").unwrap();
        assert_eq!(ring.netlist.ports.last().map(String::as_str), Some("GND"));
    }

    #[test]
    fn refusals() {
        let nmos = pair(Dev::Nfet01v8);
        let err = Ring::new(RingKind::Ntap).around(&nmos, "ring").unwrap_err();
        assert!(err.to_string().contains("outside the inner n-wells"), "{err}");
        let err = Ring::new(RingKind::Ptap).with_net("VSUB").around(&nmos, "ring").unwrap_err();
        assert!(err.to_string().contains("one net"), "{err}");
        let err = Ring::new(RingKind::Ptap).with_net("S").around(&pair(Dev::Pfet01v8), "ring").unwrap_err();
        assert!(err.to_string().contains("port"), "{err}");
        assert!(Ring::new(RingKind::Ptap).around(&nmos, "pair").is_err());
        assert!(Ring::new(RingKind::Ptap).around(&nmos, "9ring").is_err());
        assert!("nokit".parse::<RingKind>().is_err());
    }

    #[test]
    fn loop_is_closed_and_clear_of_the_inner_cell() {
        let inner = mirror();
        let ring = Ring::new(RingKind::Ptap).around(&inner, "r").unwrap();
        let taps: Vec<Rect> = ring.cell.on(TAP).map(|s| s.rect).collect();
        let outer = taps.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        for layer in [TAP, LI, MET1] {
            let strips: Vec<Rect> = ring
                .cell
                .on(layer)
                .map(|s| s.rect)
                .filter(|r| r.x0 <= outer.x0 + TAP_WIDTH || r.x1 >= outer.x1 - TAP_WIDTH || r.y0 <= outer.y0 + TAP_WIDTH || r.y1 >= outer.y1 - TAP_WIDTH)
                .filter(|r| r.width() > 10 * TAP_WIDTH || r.height() > 10 * TAP_WIDTH)
                .collect();
            assert_eq!(strips.len(), 4, "{}", layer.name);
            // each strip touches two others
            for strip in &strips {
                assert_eq!(strips.iter().filter(|o| *o != strip && o.touches(strip)).count(), 2, "{}", layer.name);
            }
        }
        let inner_box = ring.cell.shapes[..inner.cell.shapes.len()]
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        assert_eq!(inner_box.x0 - (outer.x0 + TAP_WIDTH), GAP);
        assert_eq!((outer.y1 - TAP_WIDTH) - inner_box.y1, GAP);
    }

    #[test]
    fn contacts_keep_their_spacing_at_the_corners() {
        let ring = Ring::new(RingKind::Ptap).around(&mirror(), "r").unwrap();
        for (layer, space) in [(LICON, LICON_2_SPACE), (MCON, CT_2_SPACE)] {
            let cuts: Vec<Rect> = ring.cell.on(layer).map(|s| s.rect).collect();
            for (i, a) in cuts.iter().enumerate() {
                for b in &cuts[i + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(dx >= space || dy >= space, "{} {a:?} {b:?}", layer.name);
                }
            }
        }
    }
}
