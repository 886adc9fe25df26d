//! One diffusion row of MOS fingers with its contacts, straps, buses and body tap.
//!
//! Fingers stand side by side with vertical gates, and every source or drain strip is contacted over
//! the full finger width and strapped in met1 down to a met2 bus of its net below the row. Every gate
//! has its own poly contact above the row and an li1 strap up to the met1 bus of its gate net, and
//! dummy gates are strapped further up into the body tap that runs along the top of the cell.

use crate::device::{Dev, Polarity};
use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::netlist::Instance;
use crate::prim::tap::{contact_row, Run, STRIP_END_MARGINS};
use crate::tech::sky130::*;
use crate::tech::Layer;
use crate::units::{fmt_um, snap_up, Nm};

/// One finger: a gate between two diffusion strips.
#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    /// The matched device the finger belongs to, or None for a dummy.
    pub device: Option<String>,
    pub gate: String,
    pub left: String,
    pub right: String,
    /// The diffusion ends after this finger.
    pub break_after: bool,
    /// The drain is the left strip (the second finger of a unit).
    pub drain_on_left: bool,
}

impl Finger {
    /// A finger with its source on the left.
    pub fn new(device: &str, gate: &str, left: &str, right: &str) -> Self {
        Finger {
            device: Some(device.to_string()),
            gate: gate.to_string(),
            left: left.to_string(),
            right: right.to_string(),
            break_after: false,
            drain_on_left: false,
        }
    }

    /// A finger with its drain on the left.
    pub fn flipped(device: &str, gate: &str, drain: &str, source: &str) -> Self {
        Finger {
            drain_on_left: true,
            ..Finger::new(device, gate, drain, source)
        }
    }

    /// Drain, gate and source nets, in the kit device's pin order.
    pub fn terminals(&self) -> [&str; 3] {
        if self.drain_on_left {
            [&self.left, &self.gate, &self.right]
        } else {
            [&self.right, &self.gate, &self.left]
        }
    }

    /// A dummy with its gate on the bulk and both diffusions on the net it abuts.
    pub fn dummy(bulk: &str, net: &str) -> Self {
        Finger {
            device: None,
            gate: bulk.to_string(),
            left: net.to_string(),
            right: net.to_string(),
            break_after: false,
            drain_on_left: false,
        }
    }

    pub fn is_dummy(&self) -> bool {
        self.device.is_none()
    }
}

/// Device name of dummy fingers in netlists and intent files.
pub const DUMMY: &str = "DUM";

/// Two fingers with the source outside: S g D g S.
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub device: String,
    pub gate: String,
    pub source: String,
    pub drain: String,
}

/// Lays units out in one row: neighbours that share their source share the strip, others are
/// parted by a diffusion break with a dummy on each side. `dummies` more stand at each end.
pub fn plan_units(units: &[Unit], dummies: usize, bulk: &str) -> Vec<Finger> {
    let mut fingers = Vec::new();
    let Some(first) = units.first() else {
        return fingers;
    };
    for _ in 0..dummies {
        fingers.push(Finger::dummy(bulk, &first.source));
    }
    for (index, unit) in units.iter().enumerate() {
        if index > 0 {
            let previous = &units[index - 1];
            if previous.source != unit.source {
                let mut left = Finger::dummy(bulk, &previous.source);
                left.break_after = true;
                fingers.push(left);
                fingers.push(Finger::dummy(bulk, &unit.source));
            }
        }
        fingers.push(Finger::new(&unit.device, &unit.gate, &unit.source, &unit.drain));
        fingers.push(Finger::flipped(&unit.device, &unit.gate, &unit.drain, &unit.source));
    }
    let last = units.last().map(|unit| unit.source.clone()).unwrap_or_default();
    for _ in 0..dummies {
        fingers.push(Finger::dummy(bulk, &last));
    }
    fingers
}

/// A row of fingers of one device size.
#[derive(Debug, Clone)]
pub struct MosRow {
    pub dev: Dev,
    pub w: Nm,
    pub l: Nm,
    pub bulk: String,
    pub fingers: Vec<Finger>,
    /// Nets that may be both a gate and a strip here, because the level above joins them (diodes).
    pub joined: Vec<String>,
}

/// Where a strip or gate landed, for the intent file and the tests.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub x0: Nm,
    pub x1: Nm,
    pub net: String,
}

/// The drawn row: geometry, the devices for the netlist, and the finger positions.
#[derive(Debug, Clone)]
pub struct DrawnRow {
    pub cell: Cell,
    pub devices: Vec<Instance>,
    pub gates: Vec<Placed>,
    pub strips: Vec<Placed>,
}

/// Via rows where a source or drain strip lands on its met2 bus.
const SD_BUS_VIA_ROWS: Nm = 2;

/// Height of a met1 bus: a row of mcons, or a via1 where the bus reaches a routing track.
pub const BUS_HEIGHT: Nm = VIA_1A_SIZE + 2 * VIA_4A_MET1_ENCLOSURE;

/// Bus edge below the mcons it carries.
const BUS_MARGIN: Nm = (BUS_HEIGHT - CT_1_SIZE) / 2;

fn bus_pitch() -> Nm {
    BUS_HEIGHT + MET1_2_SPACE
}

/// Instance name of a finger: the device's name and its count, parted where the name ends in a digit.
fn instance_name(device: &str, count: usize) -> String {
    if device.ends_with(|c: char| c.is_ascii_digit()) {
        format!("X{device}_{count}")
    } else {
        format!("X{device}{count}")
    }
}

/// Left edge of a gate's poly contact, centred on the gate as near as the grid allows.
fn gate_cut_x(gate: &Placed) -> Nm {
    crate::units::snap_down(gate.x0 + (gate.x1 - gate.x0 - LICON_1_SIZE) / 2)
}

/// Nets in order of first appearance.
fn ordered(nets: impl Iterator<Item = String>) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for net in nets {
        if !out.contains(&net) {
            out.push(net);
        }
    }
    out
}

impl MosRow {
    pub fn new(dev: Dev, w: Nm, l: Nm, bulk: &str, fingers: Vec<Finger>) -> Self {
        MosRow {
            dev,
            w,
            l,
            bulk: bulk.to_string(),
            fingers,
            joined: Vec::new(),
        }
    }

    /// Lets these nets be a gate and a strip of the row at once; the caller joins them.
    pub fn with_joined(mut self, nets: &[&str]) -> Self {
        self.joined = nets.iter().map(|n| n.to_string()).collect();
        self
    }

    /// Refuses a row whose strips, dummies or straps would join two nets.
    pub fn check(&self) -> Result<(), Error> {
        self.dev.check_mos(self.w, self.l)?;
        if self.fingers.is_empty() {
            return Err(Error::param("fingers", 0, "a row needs at least one finger"));
        }
        for (index, finger) in self.fingers.iter().enumerate() {
            let position = index + 1;
            if finger.is_dummy() {
                if finger.gate != self.bulk {
                    return Err(Error::Join {
                        position,
                        what: "a dummy gate tied off".into(),
                        first: finger.gate.clone(),
                        second: self.bulk.clone(),
                    });
                }
                if finger.left != finger.right {
                    return Err(Error::Join {
                        position,
                        what: "a dummy between two strips".into(),
                        first: finger.left.clone(),
                        second: finger.right.clone(),
                    });
                }
            }
            if let Some(next) = self.fingers.get(index + 1) {
                if !finger.break_after && finger.right != next.left {
                    return Err(Error::Join {
                        position: position + 1,
                        what: "a shared diffusion strip".into(),
                        first: finger.right.clone(),
                        second: next.left.clone(),
                    });
                }
            }
        }
        let strip_nets = self.strip_nets();
        for (index, finger) in self.fingers.iter().enumerate() {
            if finger.is_dummy() {
                continue;
            }
            let diode = self.joined.contains(&finger.gate);
            if finger.gate == self.bulk || (strip_nets.contains(&finger.gate) && !diode) {
                return Err(Error::Join {
                    position: index + 1,
                    what: "a gate strap".into(),
                    first: finger.gate.clone(),
                    second: "a diffusion or bulk bus of the same name".into(),
                });
            }
        }
        if strip_nets.contains(&self.bulk) {
            return Err(Error::Join {
                position: 1,
                what: "the body tap".into(),
                first: self.bulk.clone(),
                second: "a diffusion bus of the same name".into(),
            });
        }
        Ok(())
    }

    fn strip_nets(&self) -> Vec<String> {
        ordered(
            self.fingers
                .iter()
                .flat_map(|f| [f.left.clone(), f.right.clone()]),
        )
    }

    fn gate_nets(&self) -> Vec<String> {
        ordered(
            self.fingers
                .iter()
                .filter(|f| !f.is_dummy())
                .map(|f| f.gate.clone()),
        )
    }

    /// Draws the row, with its lower left diffusion corner at the origin.
    pub fn draw(&self, name: &str) -> Result<DrawnRow, Error> {
        self.draw_counted(name, &mut Vec::new())
    }

    /// Draws the row, numbering its instances on from the counts of rows drawn before.
    pub fn draw_counted(&self, name: &str, counts: &mut Vec<(String, usize)>) -> Result<DrawnRow, Error> {
        self.check()?;
        let polarity = self.dev.polarity().expect("checked MOS device");
        let (w, l) = (self.w, self.l);
        let mut cell = Cell::new(name);

        // x positions of strips, gates and diffusion pieces
        let end_strip = LICON_5C_DIFF_ENCLOSURE_ONE_WAY + LICON_1_SIZE + LICON_11_GATE_SPACE;
        let inner_strip = 2 * LICON_11_GATE_SPACE + LICON_1_SIZE;
        assert!(end_strip >= POLY_7_DIFF_EXTENSION && inner_strip >= POLY_2_SPACE);
        let mut strips: Vec<(Placed, Nm)> = Vec::new();
        let mut gates: Vec<Placed> = Vec::new();
        let mut pieces: Vec<(Nm, Nm)> = Vec::new();
        let mut x: Nm = 0;
        let mut piece_start = 0;
        strips.push((
            Placed { x0: x, x1: x + end_strip, net: self.fingers[0].left.clone() },
            x + LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
        ));
        x += end_strip;
        for (index, finger) in self.fingers.iter().enumerate() {
            gates.push(Placed { x0: x, x1: x + l, net: finger.gate.clone() });
            x += l;
            let last = index + 1 == self.fingers.len();
            if finger.break_after || last {
                strips.push((
                    Placed { x0: x, x1: x + end_strip, net: finger.right.clone() },
                    x + LICON_11_GATE_SPACE,
                ));
                x += end_strip;
                pieces.push((piece_start, x));
                if !last {
                    x += DIFFTAP_3_SPACE;
                    piece_start = x;
                    strips.push((
                        Placed { x0: x, x1: x + end_strip, net: self.fingers[index + 1].left.clone() },
                        x + LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
                    ));
                    x += end_strip;
                }
            } else {
                strips.push((
                    Placed { x0: x, x1: x + inner_strip, net: finger.right.clone() },
                    x + LICON_11_GATE_SPACE,
                ));
                x += inner_strip;
            }
        }
        let (row_x0, row_x1) = (0, x);

        // y positions, from the S/D buses below the row to the tap above it
        let (cuts, cut_offset) = fit_cuts(w, LICON_1_SIZE, LICON_2_SPACE, LICON_5C_DIFF_ENCLOSURE_ONE_WAY);
        assert!(cuts > 0, "W was checked against diff/tap.2");
        let cut_top = cut_offset + cuts as Nm * (LICON_1_SIZE + LICON_2_SPACE) - LICON_2_SPACE;
        let strip_li_bottom = cut_offset - LI_5_ENCLOSURE_ONE_WAY;
        let strip_li_top = cut_top + LI_5_ENCLOSURE_ONE_WAY;
        let (mcons, mcon_offset) = fit_cuts(strip_li_top - strip_li_bottom, CT_1_SIZE, CT_2_SPACE, 0);
        let mcon_bottom = strip_li_bottom + mcon_offset;
        let mcon_top = mcon_bottom + mcons as Nm * (CT_1_SIZE + CT_2_SPACE) - CT_2_SPACE;
        let strip_m1_top = mcon_top + MET1_5_ENCLOSURE_ONE_WAY;
        let gate_cut_y = snap_up(
            (w + NSD_PSD_5A_ENCLOSES_DIFF + LICON_9_PSDM_SPACE)
                .max(w + LICON_14_POLY_CONTACT_DIFF_SPACE)
                .max(strip_li_top + LI_3_SPACE + LI_5_ENCLOSURE_ONE_WAY)
                .max(strip_m1_top + MET1_2_SPACE + BUS_MARGIN),
        );
        let pitch = bus_pitch();
        assert!(pitch - CT_1_SIZE >= CT_2_SPACE);
        let gate_nets = self.gate_nets();
        let strip_nets = self.strip_nets();
        let gate_bus_y = |net: &str| -> Nm {
            let k = gate_nets.iter().position(|n| n == net).expect("gate net") as Nm;
            gate_cut_y + k * pitch
        };
        // a lone gate bus would leave the tap too near the poly contacts (licon.9 with psdm.5a, li.3)
        let tap_clearance = LICON_1_SIZE + LICON_9_PSDM_SPACE + NSD_PSD_5A_ENCLOSES_DIFF + LICON_5C_DIFF_ENCLOSURE_ONE_WAY;
        let tap_cut_y = gate_cut_y + (gate_nets.len() as Nm * pitch).max(tap_clearance);
        let sd_bus_height = SD_BUS_VIA_ROWS * (VIA_1A_SIZE + VIA_2_SPACE) - VIA_2_SPACE + 2 * MET2_4_ENCLOSURE;
        let strip_bus_bottom = |net: &str| -> Nm {
            let k = strip_nets.iter().position(|n| n == net).expect("strip net") as Nm;
            -POLY_8_ENDCAP - sd_bus_height - k * (sd_bus_height + MET2_2_SPACE)
        };
        let strip_m1_width = VIA_1A_SIZE + 2 * VIA_4A_MET1_ENCLOSURE;
        let strip_m1_inset = (strip_m1_width - LICON_1_SIZE) / 2;

        // diffusion and its implant
        for (x0, x1) in &pieces {
            cell.add(DIFF, Rect::new(*x0, 0, *x1, w), None);
        }
        let (device_implant, tap_implant) = match polarity {
            Polarity::N => (NSDM, PSDM),
            Polarity::P => (PSDM, NSDM),
        };
        let implant = Rect::new(row_x0, 0, row_x1, w).grow(NSD_PSD_5A_ENCLOSES_DIFF);
        assert!(implant.height() >= NSDM_2_WIDTH);
        cell.add(device_implant, implant, None);
        if self.dev.is_lvt() {
            cell.add(LVTN, Rect::new(row_x0, 0, row_x1, w).grow(LVTN_4B_ENCLOSES_GATE), None);
        }

        // source and drain strips: contacts, li1, mcons and a met1 strip down to the net's met2 bus
        let mut via_span = (row_x1, row_x0);
        for (strip, cut_x) in &strips {
            let net = Some(strip.net.as_str());
            for k in 0..cuts {
                let y = cut_offset + k as Nm * (LICON_1_SIZE + LICON_2_SPACE);
                cell.add(LICON, Rect::new(*cut_x, y, cut_x + LICON_1_SIZE, y + LICON_1_SIZE), net);
            }
            cell.add(LI, Rect::new(*cut_x, strip_li_bottom, cut_x + LI_1_WIDTH, strip_li_top), net);
            for k in 0..mcons {
                let y = mcon_bottom + k as Nm * (CT_1_SIZE + CT_2_SPACE);
                cell.add(MCON, Rect::new(*cut_x, y, cut_x + CT_1_SIZE, y + CT_1_SIZE), net);
            }
            let bus_bottom = strip_bus_bottom(&strip.net);
            let via_x = cut_x - strip_m1_inset + VIA_4A_MET1_ENCLOSURE;
            let first_via_y = bus_bottom + MET2_4_ENCLOSURE;
            cell.add(
                MET1,
                Rect::new(
                    cut_x - strip_m1_inset,
                    first_via_y - VIA_5A_MET1_ENCLOSURE_ONE_WAY,
                    cut_x - strip_m1_inset + strip_m1_width,
                    strip_m1_top,
                ),
                net,
            );
            for k in 0..SD_BUS_VIA_ROWS {
                let y = first_via_y + k * (VIA_1A_SIZE + VIA_2_SPACE);
                cell.add(VIA, Rect::new(via_x, y, via_x + VIA_1A_SIZE, y + VIA_1A_SIZE), net);
            }
            via_span = (via_span.0.min(via_x), via_span.1.max(via_x + VIA_1A_SIZE));
        }
        let sd_bus_x0 = row_x0.min(via_span.0 - MET2_5_ENCLOSURE_ONE_WAY);
        let sd_bus_x1 = row_x1.max(via_span.1 + MET2_5_ENCLOSURE_ONE_WAY);
        for net in &strip_nets {
            let bottom = strip_bus_bottom(net);
            let rect = Rect::new(sd_bus_x0, bottom, sd_bus_x1, bottom + sd_bus_height);
            assert!(rect.area() >= MET2_6_AREA);
            cell.add(MET2, rect, Some(net));
            cell.add_port(net, MET2, rect);
        }

        // gates, their contacts and straps
        let poly_top = gate_cut_y + LICON_1_SIZE + LICON_8A_POLY_ENCLOSURE_ONE_WAY;
        for (gate, finger) in gates.iter().zip(&self.fingers) {
            cell.add(POLY, Rect::new(gate.x0, -POLY_8_ENDCAP, gate.x1, poly_top), Some(&gate.net));
            let cut_x = gate_cut_x(gate);
            assert!(cut_x - gate.x0 >= LICON_8_POLY_ENCLOSURE);
            cell.add(LICON, Rect::new(cut_x, gate_cut_y, cut_x + LICON_1_SIZE, gate_cut_y + LICON_1_SIZE), Some(&gate.net));
            let li_bottom = gate_cut_y - LI_5_ENCLOSURE_ONE_WAY;
            let pad_top = gate_cut_y + LICON_1_SIZE + LI_5_ENCLOSURE_ONE_WAY;
            let li_top = if finger.is_dummy() {
                tap_cut_y
            } else {
                (gate_bus_y(&gate.net) + CT_1_SIZE).max(pad_top)
            };
            let strap = Rect::new(cut_x, li_bottom, cut_x + LI_1_WIDTH, li_top);
            assert!(strap.area() >= LI_6_AREA);
            cell.add(LI, strap, Some(&gate.net));
            if !finger.is_dummy() {
                let bus_y = gate_bus_y(&gate.net);
                cell.add(MCON, Rect::new(cut_x, bus_y, cut_x + CT_1_SIZE, bus_y + CT_1_SIZE), Some(&gate.net));
            }
        }
        let first_gate = gates.first().expect("one finger at least");
        let last_gate = gates.last().expect("one finger at least");
        let npc = Rect::new(
            gate_cut_x(first_gate) - NPC_POLY_CONTACT_GROW,
            gate_cut_y - NPC_POLY_CONTACT_GROW,
            gate_cut_x(last_gate) + LICON_1_SIZE + NPC_POLY_CONTACT_GROW,
            gate_cut_y + LICON_1_SIZE + NPC_POLY_CONTACT_GROW,
        );
        assert!(npc.height() >= NPC_1_WIDTH && npc.y0 - cut_top >= LICON_4_NPC_SPACE);
        cell.add(NPC, npc, None);

        // met1 buses, one a net, each a port
        let bus = |cell: &mut Cell, net: &str, y: Nm| {
            let rect = Rect::new(row_x0, y - BUS_MARGIN, row_x1, y - BUS_MARGIN + BUS_HEIGHT);
            assert!(rect.area() >= MET1_6_AREA);
            cell.add(MET1, rect, Some(net));
            cell.add_port(net, MET1, rect);
        };
        for net in &gate_nets {
            bus(&mut cell, net, gate_bus_y(net));
        }

        // body tap along the top, with the bulk bus over it
        let tap = Rect::new(
            row_x0,
            tap_cut_y - LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
            row_x1,
            tap_cut_y + LICON_1_SIZE + LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
        );
        if tap.y0 > LU_2_TAP_DISTANCE {
            return Err(Error::param(
                "w",
                fmt_um(w),
                "the body tap along the top of the row would lie over 15 um from the far diffusion edge (LU.2, LU.3)",
            ));
        }
        cell.add(TAP, tap, Some(&self.bulk));
        cell.add(tap_implant, tap.grow(NSD_PSD_5A_ENCLOSES_DIFF), None);
        let tap_cuts = contact_row(&mut cell, &self.bulk, row_x0, tap.width(), tap_cut_y, Run::Horizontal, STRIP_END_MARGINS);
        assert!(tap_cuts > 0);
        cell.add(LI, Rect::new(row_x0, tap_cut_y, row_x1, tap_cut_y + LICON_1_SIZE), Some(&self.bulk));
        bus(&mut cell, &self.bulk, tap_cut_y);

        // n-well over a PMOS row and its tap
        if polarity == Polarity::P {
            let well = Rect::new(row_x0, 0, row_x1, tap.y1)
                .grow(DIFFTAP_8_NWELL_ENCLOSES_PDIFF.max(DIFFTAP_10_NWELL_ENCLOSES_NTAP));
            assert!(well.width() >= NWELL_1_WIDTH);
            cell.add(NWELL, well, Some(&self.bulk));
        }

        // conductors that touch must carry one net
        let conducting: [Layer; 5] = [POLY, LI, MET1, MET2, TAP];
        if let Some((a, b)) = cell.net_clashes(&conducting).into_iter().next() {
            let position = gates
                .iter()
                .position(|g| g.x1 >= a.rect.x0.max(b.rect.x0))
                .unwrap_or(0)
                + 1;
            return Err(Error::Join {
                position,
                what: format!("{} strap", a.layer.name),
                first: a.net.unwrap_or_default(),
                second: b.net.unwrap_or_default(),
            });
        }

        // one kit device a finger; dummies are listed too, so LVS checks how they are tied off
        let mut devices = Vec::new();
        for finger in &self.fingers {
            let device = finger.device.clone().unwrap_or_else(|| DUMMY.to_string());
            let count = match counts.iter_mut().find(|(d, _)| *d == device) {
                Some(entry) => {
                    entry.1 += 1;
                    entry.1
                }
                None => {
                    counts.push((device.clone(), 1));
                    1
                }
            };
            let [drain, gate, source] = finger.terminals();
            devices.push(Instance {
                name: instance_name(&device, count),
                nets: vec![drain.into(), gate.into(), source.into(), self.bulk.clone()],
                model: self.dev.model(),
                params: vec![("W".into(), fmt_um(w)), ("L".into(), fmt_um(l))],
            });
        }
        Ok(DrawnRow {
            cell,
            devices,
            gates,
            strips: strips.into_iter().map(|(strip, _)| strip).collect(),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(device: &str, source: &str, drain: &str) -> Unit {
        Unit {
            device: device.into(),
            gate: format!("G{device}"),
            source: source.into(),
            drain: drain.into(),
        }
    }

    #[test]
    fn shared_source_needs_no_break() {
        let units = [unit("A", "S", "DA"), unit("B", "S", "DB")];
        let fingers = plan_units(&units, 1, "B0");
        assert_eq!(fingers.len(), 6);
        assert!(fingers.iter().all(|f| !f.break_after));
        assert!(fingers[0].is_dummy() && fingers[5].is_dummy());
        let row = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B0", fingers);
        row.check().unwrap();
    }

    #[test]
    fn different_sources_break_with_dummies() {
        let units = [unit("A", "VSS", "X"), unit("B", "R", "Y")];
        let fingers = plan_units(&units, 0, "VSS0");
        // A A | dummy break dummy | B B
        assert_eq!(fingers.len(), 6);
        assert!(fingers[2].is_dummy() && fingers[2].break_after);
        assert!(fingers[3].is_dummy());
        assert_eq!(fingers[2].left, "VSS");
        assert_eq!(fingers[3].left, "R");
        let row = MosRow::new(Dev::Nfet01v8, 2000, 1000, "VSS0", fingers);
        let drawn = row.draw("t").unwrap();
        assert_eq!(drawn.cell.on(DIFF).count(), 2);
    }

    #[test]
    fn joining_strip_is_refused_with_position() {
        let fingers = vec![
            Finger::new("A", "GA", "S", "DA"),
            Finger::new("A", "GA", "DA", "S"),
            Finger::new("B", "GB", "DB", "S"),
        ];
        let err = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B", fingers).check().unwrap_err();
        match err {
            Error::Join { position, first, second, .. } => {
                assert_eq!(position, 3);
                assert_eq!((first.as_str(), second.as_str()), ("S", "DB"));
            }
            other => panic!("{other}"),
        }
    }

    #[test]
    fn dummy_on_two_nets_is_refused() {
        let mut dummy = Finger::dummy("B", "S");
        dummy.right = "DA".into();
        let fingers = vec![dummy, Finger::new("A", "GA", "DA", "S")];
        let err = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B", fingers).check().unwrap_err();
        assert!(matches!(err, Error::Join { position: 1, .. }), "{err}");
    }

    #[test]
    fn dummy_gate_off_bulk_is_refused() {
        let mut dummy = Finger::dummy("B", "S");
        dummy.gate = "GA".into();
        let fingers = vec![dummy, Finger::new("A", "GA", "S", "DA")];
        let err = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B", fingers).check().unwrap_err();
        assert!(matches!(err, Error::Join { position: 1, .. }), "{err}");
    }

    #[test]
    fn gate_on_a_strip_net_is_refused() {
        let fingers = vec![Finger::new("A", "DA", "S", "DA"), Finger::new("A", "DA", "DA", "S")];
        let err = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B", fingers).check().unwrap_err();
        assert!(matches!(err, Error::Join { position: 1, .. }), "{err}");
    }

    #[test]
    fn no_conductor_carries_two_nets() {
        let units = [unit("A", "S", "DA"), unit("B", "S", "DB"), unit("B", "S", "DB"), unit("A", "S", "DA")];
        for dev in [Dev::Nfet01v8, Dev::Pfet01v8, Dev::Pfet01v8Lvt] {
            let row = MosRow::new(dev, 420, 350, "B0", plan_units(&units, 2, "B0"));
            let drawn = row.draw("t").unwrap();
            assert!(drawn.cell.net_clashes(&[POLY, LI, MET1, MET2, TAP]).is_empty());
            assert_eq!(drawn.devices.len(), 12);
            let dummies: Vec<_> = drawn.devices.iter().filter(|d| d.name.starts_with("XDUM")).collect();
            assert_eq!(dummies.len(), 4);
            for dummy in dummies {
                assert_eq!(dummy.nets, ["S", "B0", "S", "B0"]);
            }
            for device in drawn.devices.iter().filter(|d| d.name.starts_with("XA")) {
                assert_eq!(device.nets, ["DA", "GA", "S", "B0"]);
            }
        }
    }

    #[test]
    fn lone_gate_bus_keeps_the_tap_clear_of_poly_contacts() {
        let units = [Unit { device: "A".into(), gate: "G".into(), source: "S".into(), drain: "G".into() }];
        for dev in [Dev::Nfet01v8, Dev::Pfet01v8] {
            let row = MosRow::new(dev, 2000, 1000, "B0", plan_units(&units, 1, "B0")).with_joined(&["G"]);
            let drawn = row.draw("t").unwrap();
            let tap = drawn.cell.on(TAP).next().unwrap().rect;
            let contact_top = drawn.cell.on(LICON).filter(|s| s.net.as_deref() == Some("G")).map(|s| s.rect.y1).max().unwrap();
            assert!(tap.y0 - contact_top >= LICON_9_PSDM_SPACE + NSD_PSD_5A_ENCLOSES_DIFF, "{dev}");
        }
        let err = MosRow::new(Dev::Nfet01v8, 2000, 1000, "B0", plan_units(&units, 1, "B0")).check().unwrap_err();
        assert!(matches!(err, Error::Join { .. }), "{err}");
    }

    #[test]
    fn shapes_lie_on_grid() {
        let units = [unit("A", "S", "DA"), unit("B", "S", "DB")];
        let row = MosRow::new(Dev::Nfet01v8, 1235, 305, "B0", plan_units(&units, 1, "B0"));
        let drawn = row.draw("t").unwrap();
        for shape in &drawn.cell.shapes {
            let r = shape.rect;
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % crate::units::GRID, 0, "{shape:?}");
            }
        }
    }
}
