//! Segmented res_xhigh_po arrays: equal vertical segments in series, dummies at both ends, a p-tap below.

use super::{check_cell_name, Drawn};
use crate::device::Dev;
use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::netlist::{Instance, Subckt};
use crate::prim::mos::BUS_HEIGHT;
use crate::prim::tap::{contact_row, Run, STRIP_END_MARGINS};
use crate::tech::sky130::*;
use crate::units::{fmt_um, snap_down, snap_up, to_um, Nm, GRID};
use serde_json::json;

/// The kit's discrete widths of res_xhigh_po and the suffix of each model.
pub const WIDTHS: [(Nm, &str); 5] = [(350, "0p35"), (690, "0p69"), (1_410, "1p41"), (2_850, "2p85"), (5_730, "5p73")];

/// Shortest segment body that the kit's generator allows.
pub const MIN_SEGMENT_L: Nm = 500;
pub const MAX_SEGMENT_L: Nm = 100_000;
pub const MAX_SEGMENTS: usize = 64;
pub const MAX_DUMMIES: usize = 4;

pub const PORTS: [&str; 3] = ["r0", "r1", "B"];

/// Poly from the segment end to the start of the resistor body, holding the contact slot.
const TERMINAL: Nm = 2_080;
/// Slot length (licon.1c) and its inset from the poly end, at both ends of a segment; each slot ends
/// where the body begins.
const SLOT_LENGTH: Nm = 2_000;
const SLOT_INSET: Nm = 80;
/// Slots across a wide segment, at the pitch of Magic's own resistor generator.
const SLOT_SPACE: Nm = 520;
/// Implants and the resistor marker around the poly.
const PSDM_GROW: Nm = 110;
const NPC_GROW: Nm = 95;
const URPM_GROW: Nm = 200;
/// met1 on a terminal, inside its li1.
const TERMINAL_MET1_INSET: Nm = 50;
const TERMINAL_MET1_BOTTOM: Nm = 30;
const _: () = assert!(TERMINAL == SLOT_INSET + SLOT_LENGTH);

#[derive(Debug, Clone, PartialEq)]
pub struct ResArray {
    pub dev: Dev,
    pub w: Nm,
    /// Squares of the series segments together.
    pub squares: f64,
    pub segments: usize,
    pub dummies: usize,
}

/// Where a segment's terminals are and what they carry.
struct Segment {
    x: Nm,
    bottom: String,
    top: String,
    dummy: bool,
}

impl ResArray {
    pub fn new(dev: Dev, squares: f64, segments: usize) -> Self {
        ResArray {
            dev,
            w: WIDTHS[0].0,
            squares,
            segments,
            dummies: 2,
        }
    }

    pub fn with_w(mut self, w: Nm) -> Self {
        self.w = w;
        self
    }

    pub fn with_dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
        self
    }

    /// The kit model of one segment, named after its width.
    pub fn model(&self) -> Result<String, Error> {
        WIDTHS
            .iter()
            .find(|(w, _)| *w == self.w)
            .map(|(_, suffix)| format!("sky130_fd_pr__res_xhigh_po_{suffix}"))
            .ok_or_else(|| {
                let list: Vec<String> = WIDTHS.iter().map(|(w, _)| fmt_um(*w)).collect();
                Error::param("w", fmt_um(self.w), format!("res_xhigh_po comes in the widths {} um", list.join(", ")))
            })
    }

    /// Body length of one segment: squares x width / segments, on the grid.
    pub fn segment_l(&self) -> Result<Nm, Error> {
        if !self.squares.is_finite() || self.squares <= 0.0 {
            return Err(Error::param("squares", self.squares, "must be a positive number of squares"));
        }
        let exact = self.exact_l(self.squares);
        let Some(length) = on_grid(exact) else {
            return Err(Error::param(
                "squares",
                self.squares,
                format!(
                    "{} segments of {} um would each be {} nm long, off the 5 nm grid; {}",
                    self.segments,
                    fmt_um(self.w),
                    fmt_nm(exact),
                    self.nearest_on_grid(exact)
                ),
            ));
        };
        if !(MIN_SEGMENT_L..=MAX_SEGMENT_L).contains(&length) {
            return Err(Error::param(
                "squares",
                self.squares,
                format!(
                    "each segment would be {} um long; segments must be {} to {} um",
                    fmt_um(length),
                    fmt_um(MIN_SEGMENT_L),
                    fmt_um(MAX_SEGMENT_L)
                ),
            ));
        }
        Ok(length)
    }

    /// Segment length in nm for a squares value, before any rounding.
    fn exact_l(&self, squares: f64) -> f64 {
        squares * self.w as f64 / self.segments as f64
    }

    /// The squares values next to an off-grid length whose segments land on the grid and in range.
    fn nearest_on_grid(&self, exact: f64) -> String {
        let below = snap_down(exact.floor() as Nm).clamp(MIN_SEGMENT_L, MAX_SEGMENT_L);
        let above = snap_up(exact.ceil() as Nm).clamp(MIN_SEGMENT_L, MAX_SEGMENT_L);
        if below == above {
            return format!(
                "segments must be {} to {} um, and the nearest squares on the grid in that range are {} ({} um a segment)",
                fmt_um(MIN_SEGMENT_L),
                fmt_um(MAX_SEGMENT_L),
                self.squares_for(below),
                fmt_um(below)
            );
        }
        format!(
            "the nearest squares on the grid are {} ({} um a segment) and {} ({} um)",
            self.squares_for(below),
            fmt_um(below),
            self.squares_for(above),
            fmt_um(above)
        )
    }

    /// The shortest decimal squares value whose segments come out at exactly `length`.
    fn squares_for(&self, length: Nm) -> String {
        let squares = length as f64 * self.segments as f64 / self.w as f64;
        (0..=17)
            .map(|digits| format!("{squares:.digits$}"))
            .find(|text| text.parse().is_ok_and(|value| on_grid(self.exact_l(value)) == Some(length)))
            .unwrap_or_else(|| squares.to_string())
    }

    pub fn check(&self) -> Result<(), Error> {
        if self.dev != Dev::ResXhighPo {
            return Err(Error::param("dev", self.dev.name(), "a resistor array needs res_xhigh_po"));
        }
        self.model()?;
        if self.segments == 0 || self.segments > MAX_SEGMENTS {
            return Err(Error::param("segments", self.segments, format!("from 1 to {MAX_SEGMENTS} segments")));
        }
        self.segment_l()?;
        if self.dummies > MAX_DUMMIES {
            return Err(Error::param(
                "dummies",
                self.dummies,
                format!("from 0 to {MAX_DUMMIES} dummy segments at each end"),
            ));
        }
        Ok(())
    }

    /// Segments from left to right: dummies, the series chain from r0 to r1, dummies.
    fn plan(&self) -> Vec<Segment> {
        let pitch = self.w + POLY_9_RESISTOR_SPACE;
        let count = self.segments;
        let joint = |k: usize| -> String {
            match k {
                0 => "r0".to_string(),
                k if k == count => "r1".to_string(),
                k => format!("j{k}"),
            }
        };
        let mut plan = Vec::new();
        let mut x = 0;
        for _ in 0..self.dummies {
            plan.push(Segment { x, bottom: "B".into(), top: "B".into(), dummy: true });
            x += pitch;
        }
        // the chain turns at the top after even segments and at the bottom after odd ones
        for k in 0..count {
            let (bottom, top) = if k % 2 == 0 { (joint(k), joint(k + 1)) } else { (joint(k + 1), joint(k)) };
            plan.push(Segment { x, bottom, top, dummy: false });
            x += pitch;
        }
        for _ in 0..self.dummies {
            plan.push(Segment { x, bottom: "B".into(), top: "B".into(), dummy: true });
            x += pitch;
        }
        plan
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let model = self.model()?;
        let w = self.w;
        let length = self.segment_l()?;
        let plan = self.plan();
        let total = 2 * TERMINAL + length;
        let mut cell = Cell::new(name);

        // contact slots across a segment, and mcons down its terminals
        let (slots, slot_offset) = fit_cuts(w, LICON_1B_SLOT_WIDTH, SLOT_SPACE, SLOT_INSET);
        let (mcon_columns, mcon_x) = fit_cuts(w - 2 * TERMINAL_MET1_INSET, CT_1_SIZE, CT_2_SPACE, MET1_4_ENCLOSURE);
        let (mcon_rows, mcon_y) = fit_cuts(LICON_1C_RESISTOR_CONTACT, CT_1_SIZE, CT_2_SPACE, 0);
        assert!(slots > 0 && mcon_columns > 0 && mcon_rows > 0);
        let terminal_met1 = |x: Nm, y0: Nm| {
            Rect::new(
                x + TERMINAL_MET1_INSET,
                y0 + TERMINAL_MET1_BOTTOM,
                x + w - TERMINAL_MET1_INSET,
                y0 + LICON_1C_RESISTOR_CONTACT - TERMINAL_MET1_BOTTOM,
            )
        };
        let met1_terminal = |cell: &mut Cell, x: Nm, y0: Nm, net: &str| -> Rect {
            for column in 0..mcon_columns {
                for row in 0..mcon_rows {
                    let cx = x + TERMINAL_MET1_INSET + mcon_x + column as Nm * (CT_1_SIZE + CT_2_SPACE);
                    let cy = y0 + mcon_y + row as Nm * (CT_1_SIZE + CT_2_SPACE);
                    cell.add(MCON, Rect::new(cx, cy, cx + CT_1_SIZE, cy + CT_1_SIZE), Some(net));
                }
            }
            let rect = terminal_met1(x, y0);
            cell.add(MET1, rect, Some(net));
            rect
        };

        // segments
        let top_terminal = total - LICON_1C_RESISTOR_CONTACT;
        for segment in &plan {
            let x = segment.x;
            cell.add(POLY, Rect::new(x, 0, x + w, total), None);
            cell.add(POLYRES, Rect::new(x, TERMINAL, x + w, TERMINAL + length), None);
            for k in 0..slots {
                let sx = x + slot_offset + k as Nm * (LICON_1B_SLOT_WIDTH + SLOT_SPACE);
                cell.add(LICON, Rect::new(sx, SLOT_INSET, sx + LICON_1B_SLOT_WIDTH, SLOT_INSET + SLOT_LENGTH), Some(&segment.bottom));
                let top = total - SLOT_INSET;
                cell.add(LICON, Rect::new(sx, top - SLOT_LENGTH, sx + LICON_1B_SLOT_WIDTH, top), Some(&segment.top));
            }
            cell.add(LI, Rect::new(x, 0, x + w, LICON_1C_RESISTOR_CONTACT), Some(&segment.bottom));
            cell.add(LI, Rect::new(x, top_terminal, x + w, total), Some(&segment.top));
        }

        // series joins on li1, alternately at the top and the bottom
        let chain: Vec<&Segment> = plan.iter().filter(|s| !s.dummy).collect();
        for pair in chain.windows(2) {
            let (left, right) = (pair[0], pair[1]);
            if left.top == right.top {
                cell.add(LI, Rect::new(left.x, top_terminal, right.x + w, total), Some(&left.top));
            } else {
                cell.add(LI, Rect::new(left.x, 0, right.x + w, LICON_1C_RESISTOR_CONTACT), Some(&left.bottom));
            }
        }

        // p-tap below the segments
        let x0 = plan.first().map(|s| s.x).unwrap_or(0);
        let x1 = plan.last().map(|s| s.x + w).unwrap_or(w);
        let tap_top = -POLY_9_RESISTOR_SPACE;
        let tap_cut_y = tap_top - LICON_5C_DIFF_ENCLOSURE_ONE_WAY - LICON_1_SIZE;
        let tap = Rect::new(x0, tap_cut_y - LICON_5C_DIFF_ENCLOSURE_ONE_WAY, x1, tap_top);
        cell.add(TAP, tap, Some("B"));
        contact_row(&mut cell, "B", x0, tap.width(), tap_cut_y, Run::Horizontal, STRIP_END_MARGINS);
        let tap_li = Rect::new(x0, tap_cut_y, x1, tap_cut_y + LICON_1_SIZE);
        cell.add(LI, tap_li, Some("B"));
        let bus_y0 = tap_cut_y - (BUS_HEIGHT - CT_1_SIZE) / 2;
        let bus = Rect::new(x0, bus_y0, x1, bus_y0 + BUS_HEIGHT);
        cell.add(MET1, bus, Some("B"));
        cell.add_port("B", MET1, bus);

        // dummies: both terminals on met1, the bottom one down to the tap in li1
        for segment in plan.iter().filter(|s| s.dummy) {
            let x = segment.x;
            met1_terminal(&mut cell, x, 0, "B");
            met1_terminal(&mut cell, x, top_terminal, "B");
            let strap = Rect::new(terminal_met1(x, 0).x0, terminal_met1(x, 0).y0, terminal_met1(x, 0).x1, terminal_met1(x, top_terminal).y1);
            cell.add(MET1, strap, Some("B"));
            cell.add(LI, Rect::new(x, tap_li.y0, x + w, 0), Some("B"));
        }

        // ports at the two ends of the chain
        let first = chain.first().expect("one segment at least");
        let last = chain.last().expect("one segment at least");
        let r0 = met1_terminal(&mut cell, first.x, 0, "r0");
        cell.add_port("r0", MET1, r0);
        let r1_y = if last.top == "r1" { top_terminal } else { 0 };
        let r1 = met1_terminal(&mut cell, last.x, r1_y, "r1");
        cell.add_port("r1", MET1, r1);

        // implants and the resistor marker over everything
        let poly = Rect::new(x0, 0, x1, total);
        let psdm = poly.grow(PSDM_GROW).union(&tap.grow(NSD_PSD_5A_ENCLOSES_DIFF));
        cell.add(PSDM, psdm, None);
        cell.add(NPC, poly.grow(NPC_GROW), None);
        let mut urpm = poly.grow(URPM_GROW);
        if urpm.width() < URPM_1A_WIDTH {
            let extra = crate::units::snap_up((URPM_1A_WIDTH - urpm.width() + 1) / 2);
            urpm = Rect::new(urpm.x0 - extra, urpm.y0, urpm.x1 + extra, urpm.y1);
        }
        cell.add(URPM, urpm, None);

        if let Some((a, b)) = cell.net_clashes(&[POLY, LI, MET1, TAP]).into_iter().next() {
            return Err(Error::Io(format!(
                "{name}: {} would join nets {} and {}",
                a.layer.name,
                a.net.unwrap_or_default(),
                b.net.unwrap_or_default()
            )));
        }
        cell.to_origin();

        // netlist: one kit resistor a segment
        let mut netlist = Subckt::new(name, &PORTS);
        netlist.notes.push(format!(
            "res_xhigh_po array, {} squares in {} segments of W = {} um, L = {} um, {} dummy segments at each end",
            self.squares,
            self.segments,
            fmt_um(w),
            fmt_um(length),
            self.dummies
        ));
        netlist.notes.push("Dummy segments (XRDUM) have both ends and the body on B.".into());
        let mut dummy_count = 0;
        let mut chain_count = 0;
        for segment in &plan {
            let name = if segment.dummy {
                dummy_count += 1;
                format!("XRDUM{dummy_count}")
            } else {
                chain_count += 1;
                format!("XR{chain_count}")
            };
            netlist.instances.push(Instance {
                name,
                nets: vec![segment.bottom.clone(), segment.top.clone(), "B".into()],
                model: model.clone(),
                params: vec![("L".into(), fmt_um(length))],
            });
        }

        let order: Vec<&str> = plan.iter().map(|s| if s.dummy { "dummy" } else { "R" }).collect();
        let intent = json!({
            "cell": name,
            "kind": "res",
            "device": self.dev.name(),
            "model": model,
            "w_um": to_um(w),
            "squares": self.squares,
            "segments": self.segments,
            "segment_l_um": to_um(length),
            "dummies": self.dummies,
            "bulk": "B",
            "groups": [{"name": "resistor", "rows": [order], "dummies": self.dummies}],
        });
        Ok(Drawn { cell, netlist, intent })
    }
}

/// The grid length that `exact` nm stands for, allowing for the rounding of squares x width.
fn on_grid(exact: f64) -> Option<Nm> {
    let length = exact.round();
    if (exact - length).abs() > 1e-6 || length as Nm % GRID != 0 {
        return None;
    }
    Some(length as Nm)
}

/// Nanometres to six places without trailing zeros. Anything off the grid by more than the
/// 1e-6 nm tolerance of `on_grid` keeps a non-zero last digit, so it never reads as on the grid.
fn fmt_nm(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rbeta() -> ResArray {
        ResArray::new(Dev::ResXhighPo, 20.0, 4).with_dummies(2)
    }

    #[test]
    fn chain_runs_from_r0_to_r1() {
        let drawn = rbeta().draw("rbeta").unwrap();
        let nets: Vec<Vec<String>> = drawn.netlist.instances.iter().filter(|i| i.name.starts_with("XR") && !i.name.starts_with("XRDUM")).map(|i| i.nets.clone()).collect();
        assert_eq!(nets.len(), 4);
        assert_eq!(nets[0][0], "r0");
        assert_eq!(nets[3][0], "r1");
        for pair in nets.windows(2) {
            let shared: Vec<&String> = pair[0][..2].iter().filter(|n| pair[1][..2].contains(n)).collect();
            assert_eq!(shared.len(), 1, "{pair:?}");
        }
        assert!(drawn.netlist.instances.iter().all(|i| i.params == [("L".to_string(), "1.75".to_string())]));
        assert_eq!(drawn.netlist.instances.iter().filter(|i| i.name.starts_with("XRDUM")).count(), 4);
        let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
        for port in PORTS {
            assert!(ports.contains(&port), "{port}");
        }
    }

    #[test]
    fn odd_chain_ends_at_the_top() {
        let drawn = ResArray::new(Dev::ResXhighPo, 21.0, 3).with_w(690).draw("r3").unwrap();
        let last = drawn.netlist.instances.iter().find(|i| i.name == "XR3").unwrap();
        assert_eq!(last.nets, ["j2", "r1", "B"]);
        assert_eq!(last.model, "sky130_fd_pr__res_xhigh_po_0p69");
    }

    #[test]
    fn refusals() {
        assert!(rbeta().with_w(400).check().unwrap_err().to_string().contains("0.35, 0.69"));
        assert!(ResArray::new(Dev::ResXhighPo, 20.0, 3).check().is_err(), "7 x 0.35 / 3 is off the grid");
        assert!(ResArray::new(Dev::ResXhighPo, 4.0, 4).check().is_err(), "0.35 um segments are too short");
        assert!(ResArray::new(Dev::ResXhighPo, 0.0, 4).check().is_err());
        assert!(ResArray::new(Dev::ResXhighPo, -20.0, 4).check().is_err());
        assert!(ResArray::new(Dev::ResXhighPo, 20.0, 0).check().is_err());
        assert!(rbeta().with_dummies(MAX_DUMMIES + 1).check().is_err());
        assert!(ResArray::new(Dev::Nfet01v8, 20.0, 4).check().is_err());
    }

    /// The squares values that an off-grid refusal offers, in the order given.
    fn offered(message: &str) -> Vec<f64> {
        let words: Vec<&str> = message.split_whitespace().collect();
        words.windows(2).filter(|pair| pair[1].starts_with('(')).map(|pair| pair[0].parse().unwrap()).collect()
    }

    /// Refuses `array` and checks that each offered value draws segments of the given length.
    fn refused_with(array: ResArray, shown: &str, lengths: &[Nm]) {
        let message = array.check().unwrap_err().to_string();
        assert!(message.contains(&format!("each be {shown} nm long, off the 5 nm grid")), "{message}");
        let squares = offered(&message);
        assert_eq!(squares.len(), lengths.len(), "{message}");
        for (value, length) in squares.iter().zip(lengths) {
            let retry = ResArray { squares: *value, ..array.clone() };
            assert_eq!(retry.check(), Ok(()), "{value} from {message}");
            assert_eq!(retry.segment_l(), Ok(*length), "{value} from {message}");
        }
    }

    #[test]
    fn off_grid_refusal_shows_the_length_and_its_neighbours() {
        let wide = ResArray::new(Dev::ResXhighPo, 56.2553, 8).with_w(1_410);
        let message = wide.check().unwrap_err().to_string();
        assert!(!message.contains("9.9150"), "{message}");
        assert!(message.contains("56.22695035 (9.91 um a segment) and 56.25531915 (9.915 um)"), "{message}");
        refused_with(wide, "9914.996625", &[9_910, 9_915]);
    }

    #[test]
    fn just_off_the_grid_on_either_side() {
        refused_with(ResArray::new(Dev::ResXhighPo, 20.0000001, 4), "1750.000009", &[1_750, 1_755]);
        refused_with(ResArray::new(Dev::ResXhighPo, 19.9999999, 4), "1749.999991", &[1_745, 1_750]);
        refused_with(ResArray::new(Dev::ResXhighPo, 20.0, 3), "2333.333333", &[2_330, 2_335]);
    }

    #[test]
    fn off_grid_and_short_offers_the_shortest_segment() {
        let short = ResArray::new(Dev::ResXhighPo, 1.01, 1);
        assert!(short.check().unwrap_err().to_string().contains("segments must be 0.5 to 100 um"));
        refused_with(short, "353.5", &[MIN_SEGMENT_L]);
    }

    #[test]
    fn on_the_grid_is_accepted() {
        assert_eq!(rbeta().segment_l(), Ok(1_750));
        assert_eq!(ResArray::new(Dev::ResXhighPo, 56.25531915, 8).with_w(1_410).segment_l(), Ok(9_915));
        assert_eq!(ResArray::new(Dev::ResXhighPo, 20.00000001, 4).segment_l(), Ok(1_750), "within the rounding of squares x w");
    }

    /// The least margin by which `outer` holds `inner` on its four sides, or None where it doesn't.
    fn enclosure(outer: &Rect, inner: &Rect) -> Option<Nm> {
        let margin = (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1);
        (margin >= 0).then_some(margin)
    }

    /// Each contact slot's least enclosure by its poly strip and by NPC, in the order of the slots.
    fn slot_enclosures(drawn: &Drawn) -> Vec<(Nm, Nm)> {
        drawn
            .cell
            .on(LICON)
            .filter(|cut| drawn.cell.on(POLY).any(|poly| poly.rect.overlaps(&cut.rect)))
            .map(|cut| {
                let best = |layer| drawn.cell.on(layer).filter_map(|shape| enclosure(&shape.rect, &cut.rect)).max().unwrap_or(-1);
                (best(POLY), best(NPC))
            })
            .collect()
    }

    #[test]
    fn slots_sit_inside_poly_and_npc_at_both_ends() {
        let arrays = [
            rbeta(),
            ResArray::new(Dev::ResXhighPo, 21.0, 3).with_w(690),
            ResArray::new(Dev::ResXhighPo, 56.25531915, 8).with_w(1_410),
            ResArray::new(Dev::ResXhighPo, 2.0, 1).with_w(5_730).with_dummies(1),
        ];
        for array in arrays {
            let drawn = array.draw("slots").unwrap();
            let slots = slot_enclosures(&drawn);
            let segments = array.segments + 2 * array.dummies;
            assert!(slots.len() >= 2 * segments, "{array:?}: {} slots", slots.len());
            for (poly, npc) in slots {
                assert!(poly >= LICON_8_POLY_ENCLOSURE, "{array:?}: poly holds a slot by {poly} nm");
                assert!(npc >= LICON_15_NPC_ENCLOSURE, "{array:?}: NPC holds a slot by {npc} nm");
            }
            // as many slots in the top terminals as in the bottom ones, at the same distance from each end
            let poly = drawn.cell.on(POLY).next().unwrap().rect;
            let (mut bottom, mut top) = (Vec::new(), Vec::new());
            for cut in drawn.cell.on(LICON).filter(|cut| cut.rect.overlaps(&poly)) {
                bottom.extend((cut.rect.y1 < poly.y0 + poly.height() / 2).then_some(cut.rect.y0 - poly.y0));
                top.extend((cut.rect.y0 > poly.y0 + poly.height() / 2).then_some(poly.y1 - cut.rect.y1));
            }
            assert_eq!(bottom, top, "{array:?}");
            assert!(bottom.iter().all(|&inset| inset == SLOT_INSET), "{array:?}: {bottom:?}");
        }
    }

    #[test]
    fn enclosure_is_measured_on_the_nearest_side() {
        let outer = Rect::new(0, 0, 1_000, 3_000);
        // each side in turn the nearest, by margins of 60, 70, 80 and 90 nm
        for (left, bottom, right, top) in [(60, 70, 80, 90), (90, 60, 70, 80), (80, 90, 60, 70), (70, 80, 90, 60)] {
            let inner = Rect::new(left, bottom, 1_000 - right, 3_000 - top);
            assert_eq!(enclosure(&outer, &inner), Some(60), "{inner:?}");
        }
        assert_eq!(enclosure(&outer, &outer), Some(0));
        assert_eq!(enclosure(&outer, &Rect::new(100, 1_001, 290, 3_001)), None, "one nm out at the top");
        assert_eq!(enclosure(&outer, &Rect::new(-1, 80, 189, 2_080)), None, "one nm out at the left");
    }

    #[test]
    fn single_segment_keeps_urpm_wide_enough() {
        let drawn = ResArray::new(Dev::ResXhighPo, 2.0, 1).with_dummies(0).draw("one").unwrap();
        let urpm = drawn.cell.on(URPM).next().unwrap().rect;
        assert!(urpm.width() >= URPM_1A_WIDTH);
    }
}
