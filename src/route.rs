//! Rows stacked one above another and joined by a channel of vertical met3 tracks on their left.

use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::netlist::Instance;
use crate::prim::mos::{DrawnRow, MosRow};
use crate::tech::sky130::*;
use crate::units::{snap_down, snap_up, Nm};

/// Clear space between the drawn extents of two rows.
pub const ROW_GAP: Nm = 1_000;

/// Space from the rows' leftmost shape to the first track.
pub const CHANNEL_GAP: Nm = 500;

/// A track encloses its via2 on every side as the lower metal must on two adjacent ones.
pub const TRACK_WIDTH: Nm = VIA2_1A_SIZE + 2 * VIA2_5_MET2_ENCLOSURE_ADJACENT;

pub const TRACK_PITCH: Nm = TRACK_WIDTH + MET3_2_SPACE;

/// A piece of a row's bus that the channel must reach.
#[derive(Debug, Clone, PartialEq)]
pub struct Tap {
    pub net: String,
    pub on_met1: bool,
    pub bus: Rect,
}

/// Where each net's track landed.
#[derive(Debug, Clone, PartialEq)]
pub struct Track {
    pub net: String,
    pub rect: Rect,
}

/// Draws rows that become one cell, numbering their instances on from row to row, and returns the
/// rows with every device in row order.
pub fn draw_rows<'a>(
    name: &str,
    rows: impl IntoIterator<Item = (String, &'a MosRow)>,
) -> Result<(Vec<DrawnRow>, Vec<Instance>), Error> {
    let mut counts = Vec::new();
    let mut drawn = Vec::new();
    for (label, row) in rows {
        drawn.push(row.draw_counted(&format!("{name}_{label}"), &mut counts)?);
    }
    let devices = drawn.iter().flat_map(|row| row.devices.iter().cloned()).collect();
    Ok((drawn, devices))
}

/// Stacks the rows bottom first, merges their n-wells and joins every bus of one net on one met3
/// track. The nets in `ports` become the cell's ports, on their tracks.
pub fn stack(name: &str, rows: Vec<DrawnRow>, ports: &[&str]) -> Result<(Cell, Vec<Track>), Error> {
    let mut cell = Cell::new(name);
    let mut wells: Vec<Rect> = Vec::new();
    let mut taps: Vec<Tap> = Vec::new();
    let mut y = 0;

    // rows, bottom first
    for row in rows {
        let extent = row
            .cell
            .shapes
            .iter()
            .filter(|s| s.layer != NWELL)
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::Io(format!("{name}: a row has no shapes")))?;
        let dy = y - extent.y0;
        for shape in row.cell.shapes {
            let rect = shape.rect.translate(0, dy);
            if shape.layer == NWELL {
                wells.push(rect);
            } else {
                cell.add(shape.layer, rect, shape.net.as_deref());
            }
        }
        for port in row.cell.ports {
            taps.push(Tap {
                net: port.name,
                on_met1: port.layer == MET1,
                bus: port.rect.translate(0, dy),
            });
        }
        y = extent.y1 + dy + ROW_GAP;
    }
    if let Some(well) = wells.into_iter().reduce(|a, b| a.union(&b)) {
        cell.add(NWELL, well, None);
    }

    // one track a net, ports first
    let mut nets: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
    for tap in &taps {
        if !nets.contains(&tap.net) {
            nets.push(tap.net.clone());
        }
    }
    let left = cell
        .shapes
        .iter()
        .filter(|s| s.layer != NWELL)
        .map(|s| s.rect.x0)
        .min()
        .unwrap_or(0);
    let first_center = snap_down(left - CHANNEL_GAP - TRACK_WIDTH / 2);
    let half_via2 = VIA2_1A_SIZE / 2;
    let half_via = VIA_1A_SIZE / 2;
    let min_length = snap_up((MET3_6_AREA + TRACK_WIDTH - 1) / TRACK_WIDTH);
    let mut tracks = Vec::new();
    for (k, net) in nets.iter().enumerate() {
        let cx = first_center - k as Nm * TRACK_PITCH;
        let mine: Vec<&Tap> = taps.iter().filter(|t| &t.net == net).collect();
        if mine.is_empty() {
            return Err(Error::Io(format!("{name}: port {net} reaches no row")));
        }
        let mut low = Nm::MAX;
        let mut high = Nm::MIN;
        for tap in mine {
            let cy = snap_down((tap.bus.y0 + tap.bus.y1) / 2);
            let overlap = tap.bus.width().min(TRACK_WIDTH);
            if tap.on_met1 {
                let reach = half_via + VIA_5A_MET1_ENCLOSURE_ONE_WAY;
                cell.add(MET1, Rect::new(cx - reach, tap.bus.y0, tap.bus.x0 + overlap, tap.bus.y1), Some(net));
                cell.add(VIA, Rect::new(cx - half_via, cy - half_via, cx + half_via, cy + half_via), Some(net));
                let pad = TRACK_WIDTH / 2;
                cell.add(MET2, Rect::new(cx - pad, cy - pad, cx + pad, cy + pad), Some(net));
            } else {
                let reach = half_via2 + VIA2_5_MET2_ENCLOSURE_ADJACENT;
                cell.add(MET2, Rect::new(cx - reach, tap.bus.y0, tap.bus.x0 + overlap, tap.bus.y1), Some(net));
            }
            cell.add(VIA2, Rect::new(cx - half_via2, cy - half_via2, cx + half_via2, cy + half_via2), Some(net));
            low = low.min(cy - TRACK_WIDTH / 2);
            high = high.max(cy + TRACK_WIDTH / 2);
        }
        high = high.max(low + min_length);
        let rect = Rect::new(cx - TRACK_WIDTH / 2, low, cx + TRACK_WIDTH / 2, high);
        cell.add(MET3, rect, Some(net));
        if ports.contains(&net.as_str()) {
            cell.add_port(net, MET3, rect);
        }
        tracks.push(Track { net: net.clone(), rect });
    }

    // conductors that touch must carry one net
    if let Some((a, b)) = cell.net_clashes(&[POLY, LI, MET1, MET2, MET3, TAP]).into_iter().next() {
        return Err(Error::Io(format!(
            "{name}: {} at ({}, {}) would join nets {} and {}",
            a.layer.name,
            a.rect.x0,
            a.rect.y0,
            a.net.unwrap_or_default(),
            b.net.unwrap_or_default()
        )));
    }
    Ok((cell, tracks))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Dev;
    use crate::prim::mos::{plan_units, Unit};

    fn unit(device: &str, gate: &str, source: &str, drain: &str) -> Unit {
        Unit {
            device: device.into(),
            gate: gate.into(),
            source: source.into(),
            drain: drain.into(),
        }
    }

    fn two_rows(dev: Dev) -> Vec<DrawnRow> {
        let mut counts = Vec::new();
        let lower = MosRow::new(dev, 2000, 1000, "B", plan_units(&[unit("A", "G", "S", "D1"), unit("B", "G", "S", "G")], 1, "B"))
            .with_joined(&["G"]);
        let upper = MosRow::new(dev, 2000, 1000, "B", plan_units(&[unit("C", "H", "D1", "OUT")], 1, "B"));
        vec![lower.draw_counted("a", &mut counts).unwrap(), upper.draw_counted("b", &mut counts).unwrap()]
    }

    #[test]
    fn one_track_a_net_and_ports_on_met3() {
        let (cell, tracks) = stack("t", two_rows(Dev::Nfet01v8), &["G", "OUT", "S", "B"]).unwrap();
        let names: Vec<&str> = tracks.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(names[..4], ["G", "OUT", "S", "B"]);
        assert!(names.contains(&"D1") && names.contains(&"H"));
        assert_eq!(cell.ports.len(), 4);
        assert!(cell.ports.iter().all(|p| p.layer == MET3));
        for pair in tracks.windows(2) {
            assert_eq!(pair[0].rect.x0 - pair[1].rect.x1, MET3_2_SPACE);
        }
        for track in &tracks {
            assert!(track.rect.area() >= MET3_6_AREA, "{track:?}");
        }
        // G is a gate bus in the lower row and a strip bus of the diode: two via2 on its track
        let g = &tracks[0].rect;
        assert_eq!(cell.on(VIA2).filter(|s| s.rect.touches(g)).count(), 2);
    }

    #[test]
    fn pmos_rows_share_one_well() {
        let (cell, _) = stack("t", two_rows(Dev::Pfet01v8), &["G", "OUT", "S", "B"]).unwrap();
        assert_eq!(cell.on(NWELL).count(), 1);
        let (cell, _) = stack("t", two_rows(Dev::Nfet01v8), &["G"]).unwrap();
        assert_eq!(cell.on(NWELL).count(), 0);
    }

    #[test]
    fn a_port_that_reaches_no_row_is_refused() {
        let err = stack("t", two_rows(Dev::Nfet01v8), &["G", "NOPE"]).unwrap_err();
        assert!(err.to_string().contains("NOPE"), "{err}");
    }

    #[test]
    fn shapes_lie_on_grid() {
        let (cell, _) = stack("t", two_rows(Dev::Nfet01v8), &["G", "OUT", "S", "B"]).unwrap();
        for shape in &cell.shapes {
            let r = shape.rect;
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % crate::units::GRID, 0, "{shape:?}");
            }
        }
    }
}
