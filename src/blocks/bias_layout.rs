//! The bias block's layout. Its cells stand in two columns on either side of one routing channel,
//! the NMOS cells inside a p-tap ring on VSS and the PMOS cells above them inside an n-tap ring on
//! VDD. Every net has a vertical met3 trunk in the channel, and each cell reaches its trunks with
//! horizontal met2 stubs from the side that faces the channel.

use super::bias::Part;
use crate::error::Error;
use crate::geom::{Cell, Placement, Rect};
use crate::prim::ring::{draw_loop, RingKind, GAP, TAP_WIDTH};
use crate::route::{TRACK_PITCH, TRACK_WIDTH};
use crate::tech::sky130::*;
use crate::tech::Layer;
use crate::units::{fmt_um, snap_up, Nm};
use serde_json::{json, Value};

/// Clear space between two cells of one column.
const CELL_GAP: Nm = 1_500;
/// Left column to the first trunk, with room for the via1 of a met1 bus outside the cell.
const LEFT_ROOM: Nm = 1_200;
/// Last trunk to the right column.
const RIGHT_ROOM: Nm = 700;
/// Centre of the via1 that takes a met1 bus up to met2, past the cell's edge.
const VIA1_OUT: Nm = 350;
/// Clear space between the outer edges of the two rings.
const REGION_GAP: Nm = 2_000;
/// A met2 band that holds a via2 with its enclosure above and below.
const STUB: Nm = VIA2_1A_SIZE + 2 * VIA2_4_MET2_ENCLOSURE;
const LINK_PITCH: Nm = STUB + MET2_2_SPACE;
/// Pins reach this far below the NMOS ring.
const PIN_DROP: Nm = 1_000;
const PIN_LENGTH: Nm = 800;

pub const PINS: [&str; 6] = ["VDD", "VSS", "out1", "out2", "out3", "out4"];
pub const PROBES: [&str; 5] = ["nbias", "pbias", "vcas", "iref", "vpc"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Right,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Region {
    Nmos,
    Pmos,
}

/// Where each cell of the block goes, bottom first in its column.
const FLOORPLAN: [(&str, Side, Region); 11] = [
    ("Xcore", Side::Left, Region::Nmos),
    ("Xr", Side::Left, Region::Nmos),
    ("Xc", Side::Left, Region::Nmos),
    ("Xm2c", Side::Left, Region::Nmos),
    ("Xmnb", Side::Left, Region::Nmos),
    ("Xmsu2", Side::Left, Region::Nmos),
    ("Xmsu3", Side::Left, Region::Nmos),
    ("Xmsu4", Side::Left, Region::Nmos),
    ("Xsink", Side::Right, Region::Nmos),
    ("Xmsu1", Side::Left, Region::Pmos),
    ("Xpmir", Side::Right, Region::Pmos),
];

/// Instances whose rows are matched, with dummies at both ends of each row.
const MATCHED: [&str; 3] = ["Xcore", "Xsink", "Xpmir"];

/// A horizontal met2 band that a cell brings to its edge, to be carried on to the net's trunk.
#[derive(Debug, Clone)]
struct Stub {
    net: String,
    side: Side,
    y0: Nm,
    y1: Nm,
    /// The band's end at the cell's edge
    x: Nm,
}

/// A cell placed, with what the top level knows of it.
struct Placed<'a> {
    part: &'a Part,
    side: Side,
    region: Region,
    at: Placement,
    bbox: Rect,
}

impl Placed<'_> {
    fn kind(&self) -> &str {
        self.part.drawn.intent["kind"].as_str().unwrap_or("")
    }

    /// The top-level net of one of the cell's ports.
    fn net_of(&self, port: &str) -> Option<&'static str> {
        let index = self.part.drawn.netlist.ports.iter().position(|p| p == port)?;
        self.part.nets.get(index).copied()
    }

    fn port_rect(&self, port: &str) -> Result<(Layer, Rect), Error> {
        self.part
            .drawn
            .cell
            .ports
            .iter()
            .find(|p| p.name == port)
            .map(|p| (p.layer, self.at.map(&p.rect)))
            .ok_or_else(|| self.refuse(format!("has no drawn port {port}")))
    }

    /// The edge that faces the channel.
    fn facing(&self) -> Nm {
        match self.side {
            Side::Left => self.bbox.x1,
            Side::Right => self.bbox.x0,
        }
    }

    fn refuse(&self, what: String) -> Error {
        Error::Io(format!("bias layout: {} ({}) {what}", self.part.instance, self.part.drawn.cell.name))
    }
}

/// Layout pieces drawn in the top cell besides the stubs.
struct Top {
    cell: Cell,
    stubs: Vec<Stub>,
    /// met1 buses of the cells' bodies, carried out to the ring on their far side: (region, y0, y1, x).
    bulks: Vec<(Region, Nm, Nm, Nm)>,
}

impl Top {
    fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.cell.add(layer, rect, Some(net));
    }

    fn via(&mut self, layer: Layer, size: Nm, x: Nm, y: Nm, net: &str) {
        let half = size / 2;
        self.add(layer, Rect::new(x - half, y - half, x + half, y + half), net);
    }

    /// A met1 band ending at `end` is taken up to met2 past the cell's edge and becomes a stub.
    fn met1_out(&mut self, placed: &Placed, net: &str, y0: Nm, y1: Nm, end: Nm) {
        let cy = snap_half(y0, y1);
        let half = VIA_1A_SIZE / 2;
        let (vx, reach) = match placed.side {
            Side::Left => (placed.bbox.x1 + VIA1_OUT, half + VIA_5A_MET1_ENCLOSURE_ONE_WAY),
            Side::Right => (placed.bbox.x0 - VIA1_OUT, -(half + VIA_5A_MET1_ENCLOSURE_ONE_WAY)),
        };
        self.add(MET1, Rect::new(end, y0, vx + reach, y1), net);
        self.via(VIA, VIA_1A_SIZE, vx, cy, net);
        let pad = half + MET2_5_ENCLOSURE_ONE_WAY;
        let start = match placed.side {
            Side::Left => vx - pad,
            Side::Right => vx + pad,
        };
        self.stubs.push(Stub { net: net.into(), side: placed.side, y0: cy - STUB / 2, y1: cy + STUB / 2, x: start });
    }
}

/// The grid point nearest the middle of a band, rounded down.
fn snap_half(y0: Nm, y1: Nm) -> Nm {
    crate::units::snap_down((y0 + y1) / 2)
}

/// Stubs, bulk ties and extensions of one placed cell.
fn reach_cell(top: &mut Top, placed: &Placed) -> Result<(), Error> {
    let child = placed.part.drawn.cell.clone();
    let mut tracks: Vec<(&str, Rect, Vec<(Layer, Rect)>)> = Vec::new();
    for port in &placed.part.drawn.netlist.ports {
        let net = placed.net_of(port).ok_or_else(|| placed.refuse(format!("port {port} is joined to no net")))?;
        let (layer, rect) = placed.port_rect(port)?;
        match placed.kind() {
            "cap" => reach_cap(top, placed, port, net, rect)?,
            "res" if port != "B" => {
                // Two via1 on the terminal and a met2 band from there to the cell's edge. With an
                // even segment count both terminals sit at one end, so r0 takes the lower part of
                // its terminal and r1 the upper part, and each band passes over the other's pad.
                let cy = if port == "r0" { rect.y0 + 200 + 290 } else { rect.y1 - 200 - 290 };
                let cx = snap_half(rect.x0, rect.x1);
                let pitch = VIA_1A_SIZE + VIA_2_SPACE;
                for dx in [-pitch / 2, pitch - pitch / 2] {
                    top.via(VIA, VIA_1A_SIZE, cx + dx, cy, net);
                }
                let half_band = 290;
                let inner = cx - pitch / 2 - VIA_1A_SIZE / 2 - MET2_5_ENCLOSURE_ONE_WAY;
                top.add(MET2, Rect::new(inner, cy - half_band, placed.facing(), cy + half_band), net);
                top.stubs.push(Stub { net: net.into(), side: placed.side, y0: cy - half_band, y1: cy + half_band, x: placed.facing() });
            }
            _ if port == "B" && layer == MET1 => {
                let far = match placed.side {
                    Side::Left => rect.x0,
                    Side::Right => rect.x1,
                };
                top.bulks.push((placed.region, rect.y0, rect.y1, far));
            }
            _ if port == "B" && layer == MET3 && bridge_bulk(top, placed, rect).is_ok() => {}
            _ if layer == MET2 => {
                let end = match placed.side {
                    Side::Left => rect.x1,
                    Side::Right => rect.x0,
                };
                top.stubs.push(Stub { net: net.into(), side: placed.side, y0: rect.y0, y1: rect.y1, x: end });
            }
            _ if layer == MET1 => {
                let end = match placed.side {
                    Side::Left => rect.x1,
                    Side::Right => rect.x0,
                };
                top.met1_out(placed, net, rect.y0, rect.y1, end);
            }
            _ if layer == MET3 => {
                // a track of the cell's own channel: one of its taps is carried to the edge below
                let taps: Vec<(Layer, Rect)> = child
                    .shapes
                    .iter()
                    .filter(|s| s.net.as_deref() == Some(port.as_str()) && (s.layer == MET2 || s.layer == MET1))
                    .map(|s| (s.layer, placed.at.map(&s.rect)))
                    .filter(|(_, r)| r.touches(&rect) && r.height() < 2 * TRACK_WIDTH && r.width() > 2 * TRACK_WIDTH)
                    .collect();
                if taps.is_empty() {
                    return Err(placed.refuse(format!("track {port} taps no bus")));
                }
                tracks.push((net, rect, taps));
            }
            _ => return Err(placed.refuse(format!("port {port} is on {}, which the block does not route", layer.name))),
        }
    }

    // Each track takes the lowest tap whose stub keeps the met2 spacing from the stubs already
    // taken for other nets; tracks with a met2 tap go first, because their bands are wider apart.
    tracks.sort_by_key(|(_, _, taps)| !taps.iter().any(|(l, _)| *l == MET2));
    let mut taken: Vec<(&str, Nm, Nm)> = Vec::new();
    for (net, rect, mut taps) in tracks {
        taps.sort_by_key(|(l, r)| (*l != MET2, r.y0));
        let band = |(layer, r): &(Layer, Rect)| -> (Nm, Nm) {
            if *layer == MET2 {
                (r.y0, r.y1)
            } else {
                let cy = snap_half(r.y0, r.y1);
                (cy - STUB / 2, cy + STUB / 2)
            }
        };
        let clear = |tap: &(Layer, Rect)| {
            let (y0, y1) = band(tap);
            taken.iter().all(|(n, a, b)| *n == net || y0 - b >= MET2_2_SPACE || a - y1 >= MET2_2_SPACE)
        };
        let (tap_layer, tap) = *taps
            .iter()
            .find(|t| clear(t))
            .ok_or_else(|| placed.refuse(format!("track {net} has no tap clear of the other stubs")))?;
        let (y0, y1) = band(&(tap_layer, tap));
        taken.push((net, y0, y1));
        let cx = snap_half(rect.x0, rect.x1);
        let edge = placed.facing();
        top.add(tap_layer, Rect::new(cx, tap.y0, edge, tap.y1), net);
        if tap_layer == MET2 {
            top.stubs.push(Stub { net: net.into(), side: placed.side, y0: tap.y0, y1: tap.y1, x: edge });
        } else {
            top.met1_out(placed, net, tap.y0, tap.y1, edge);
        }
    }
    Ok(())
}

/// A channel cell's body track is joined on met3 to the neighbouring track of the same net.
fn bridge_bulk(top: &mut Top, placed: &Placed, bulk: Rect) -> Result<(), Error> {
    let net = placed.net_of("B").expect("B has a net");
    let partner = placed
        .part
        .drawn
        .netlist
        .ports
        .iter()
        .filter(|p| *p != "B" && placed.net_of(p) == Some(net))
        .map(|p| placed.port_rect(p))
        .collect::<Result<Vec<_>, _>>()?
        .into_iter()
        .filter(|(l, r)| *l == MET3 && (r.x0 - bulk.x1 == MET3_2_SPACE || bulk.x0 - r.x1 == MET3_2_SPACE))
        .map(|(_, r)| r)
        .next()
        .ok_or_else(|| placed.refuse(format!("has no track of {net} beside its body track")))?;
    let y0 = bulk.y0.max(partner.y0);
    let y1 = bulk.y1.min(partner.y1);
    if y1 - y0 < TRACK_WIDTH {
        return Err(placed.refuse(format!("its body track and its {net} track do not overlap")));
    }
    let x0 = bulk.x0.min(partner.x0);
    let x1 = bulk.x1.max(partner.x1);
    top.add(MET3, Rect::new(x0, y0, x1, y0 + TRACK_WIDTH), net);
    Ok(())
}

/// The MIM array's bottom plate is reached by a via2 in its strip, and its top plate by a met4
/// tongue over that strip to a via3 and via2 stack past it. Neither crosses the capacitor itself.
fn reach_cap(top: &mut Top, placed: &Placed, port: &str, net: &str, rect: Rect) -> Result<(), Error> {
    if placed.side != Side::Left {
        return Err(placed.refuse("must stand in the left column".into()));
    }
    let edge = placed.facing();
    let half2 = VIA2_1A_SIZE / 2;
    match port {
        "bot" => {
            let cy = placed.bbox.y0 + 2_000;
            let cx = snap_half(rect.x0, rect.x1);
            top.via(VIA2, VIA2_1A_SIZE, cx, cy, net);
            let start = cx - half2 - VIA2_5_MET2_ENCLOSURE_ADJACENT;
            top.add(MET2, Rect::new(start, cy - STUB / 2, edge, cy + STUB / 2), net);
            top.stubs.push(Stub { net: net.into(), side: Side::Left, y0: cy - STUB / 2, y1: cy + STUB / 2, x: edge });
        }
        "top" => {
            let cy = placed.bbox.y1 - 2_000;
            let vx = edge + 600;
            let pad3 = VIA3_1_SIZE / 2 + VIA3_4_MET3_ENCLOSURE.max(MET3_4_ENCLOSURE);
            top.add(MET4, Rect::new(rect.x1 - 500, cy - 250, vx + VIA3_1_SIZE / 2 + MET4_3_ENCLOSURE, cy + 250), net);
            top.via(VIA3, VIA3_1_SIZE, vx, cy, net);
            let tall = snap_up(MET3_6_AREA / (2 * pad3)) / 2 + 5;
            top.add(MET3, Rect::new(vx - pad3, cy - tall, vx + pad3, cy + tall), net);
            top.via(VIA2, VIA2_1A_SIZE, vx, cy, net);
            let start = vx - half2 - VIA2_5_MET2_ENCLOSURE_ADJACENT;
            top.stubs.push(Stub { net: net.into(), side: Side::Left, y0: cy - STUB / 2, y1: cy + STUB / 2, x: start });
        }
        other => return Err(placed.refuse(format!("has a port {other} the block does not know"))),
    }
    Ok(())
}

/// Stubs of one net and side closer than the met2 spacing become one band, because two bands
/// of one net that close would still break met2.2.
fn merge_stubs(mut stubs: Vec<Stub>) -> Vec<Stub> {
    stubs.sort_by(|a, b| (a.side as u8, &a.net, a.y0).cmp(&(b.side as u8, &b.net, b.y0)));
    let mut merged: Vec<Stub> = Vec::new();
    for stub in stubs {
        match merged.last_mut() {
            Some(last) if last.side == stub.side && last.net == stub.net && stub.y0 - last.y1 < MET2_2_SPACE => {
                last.y1 = last.y1.max(stub.y1);
                last.x = match stub.side {
                    Side::Left => last.x.min(stub.x),
                    Side::Right => last.x.max(stub.x),
                };
            }
            _ => merged.push(stub),
        }
    }
    merged
}

fn area_um(rect: &Rect) -> Value {
    use crate::units::to_um;
    json!([to_um(rect.x0), to_um(rect.y0), to_um(rect.x1), to_um(rect.y1)])
}

/// One trunk of the channel.
#[derive(Debug, Clone)]
struct Trunk {
    net: String,
    side: Option<Side>,
    x: Nm,
    y0: Nm,
    y1: Nm,
}

fn find<'a>(parts: &'a [Part], instance: &str) -> Result<&'a Part, Error> {
    parts
        .iter()
        .find(|p| p.instance == instance)
        .ok_or_else(|| Error::Io(format!("bias layout: the block has no {instance}")))
}

/// Places one region's cells, each column bottom first, and returns the region's top.
fn place_region<'a>(
    parts: &'a [Part],
    region: Region,
    y_start: Nm,
    (left_edge, right_edge): (Nm, Nm),
    placed: &mut Vec<Placed<'a>>,
) -> Result<Nm, Error> {
    let mut top = y_start;
    for side in [Side::Left, Side::Right] {
        let mut y = y_start;
        for (instance, s, r) in FLOORPLAN {
            if s != side || r != region {
                continue;
            }
            // a part the sizing leaves out, such as MSU4 without PMOS cascodes, has no place
            let Ok(part) = find(parts, instance) else { continue };
            let child = part.drawn.cell.clone();
            let bbox = child.flat().bbox().ok_or_else(|| Error::Io(format!("bias layout: {instance} is empty")))?;
            // cells routed through a channel of their own turn it towards ours
            let channel_cell = child.ports.iter().any(|p| p.layer == MET3) || part.drawn.intent["kind"] == "cap";
            let flip = side == Side::Left && channel_cell;
            let dx = match (side, flip) {
                (Side::Left, true) => left_edge + bbox.x0,
                (Side::Left, false) => left_edge - bbox.x1,
                (Side::Right, _) => right_edge - bbox.x0,
            };
            let at = Placement { cell: child, dx, dy: y - bbox.y0, flip };
            let world = at.bbox().expect("not empty");
            y = world.y1 + CELL_GAP;
            top = top.max(world.y1);
            placed.push(Placed { part, side, region, at, bbox: world });
        }
    }
    Ok(top)
}

/// The block drawn whole: its cells placed, routed, ringed, labelled and pinned.
pub fn draw(parts: &[Part]) -> Result<(Cell, Value), Error> {
    for part in parts {
        if !FLOORPLAN.iter().any(|(name, _, _)| *name == part.instance) {
            return Err(Error::Io(format!("bias layout: {} has no place in the floorplan", part.instance)));
        }
    }

    // nets on each side of the channel
    let mut left_nets: Vec<&str> = Vec::new();
    let mut right_nets: Vec<&str> = Vec::new();
    for (instance, side, _) in FLOORPLAN {
        let Ok(part) = find(parts, instance) else { continue };
        for (port, net) in part.drawn.netlist.ports.iter().zip(&part.nets) {
            if port == "B" {
                continue;
            }
            let list = if side == Side::Left { &mut left_nets } else { &mut right_nets };
            if !list.contains(net) {
                list.push(net);
            }
        }
    }
    for pin in PINS {
        if !left_nets.contains(&pin) && !right_nets.contains(&pin) {
            return Err(Error::Io(format!("bias layout: pin {pin} reaches no cell")));
        }
    }

    // trunk order: left only, shared (a copy each side), right only
    let mut order: Vec<(String, Option<Side>)> = Vec::new();
    let shared: Vec<&str> = left_nets.iter().filter(|n| right_nets.contains(n)).copied().collect();
    order.extend(left_nets.iter().filter(|n| !shared.contains(n)).map(|n| (n.to_string(), None)));
    order.extend(shared.iter().map(|n| (n.to_string(), Some(Side::Left))));
    order.extend(shared.iter().map(|n| (n.to_string(), Some(Side::Right))));
    order.extend(right_nets.iter().filter(|n| !shared.contains(n)).map(|n| (n.to_string(), None)));

    // left column: right edges on one line, at x = 0
    let left_edge: Nm = 0;
    let first_trunk = left_edge + LEFT_ROOM + TRACK_WIDTH / 2;
    let right_edge = first_trunk + (order.len() as Nm - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + RIGHT_ROOM;
    let link_top = shared.len() as Nm * LINK_PITCH;

    let mut placed: Vec<Placed> = Vec::new();
    let nmos_top = place_region(parts, Region::Nmos, link_top + CELL_GAP, (left_edge, right_edge), &mut placed)?;
    let ring_span = GAP + TAP_WIDTH;
    let pmos_start = nmos_top + 2 * ring_span + REGION_GAP + DIFFTAP_10_NWELL_ENCLOSES_NTAP;
    let pmos_top = place_region(parts, Region::Pmos, pmos_start, (left_edge, right_edge), &mut placed)?;
    let x_max = placed.iter().map(|p| p.bbox.x1).max().unwrap_or(0).max(right_edge);
    let x_min = placed.iter().map(|p| p.bbox.x0).min().unwrap_or(0);

    let mut top = Top { cell: Cell::new("bias"), stubs: Vec::new(), bulks: Vec::new() };
    for p in &placed {
        reach_cell(&mut top, p)?;
    }

    // rings
    let nmos_inner = Rect::new(x_min, 0, x_max, nmos_top);
    let pmos_inner = Rect::new(x_min, pmos_start, x_max, pmos_top);
    let nmos_strip = draw_loop(&mut top.cell, nmos_inner, RingKind::Ptap, "VSS");
    let pmos_strip = draw_loop(&mut top.cell, pmos_inner, RingKind::Ntap, "VDD");
    let ring_x = x_min - GAP - TAP_WIDTH / 2;
    for (region, y0, y1, far) in std::mem::take(&mut top.bulks) {
        let net = if region == Region::Nmos { "VSS" } else { "VDD" };
        top.add(MET1, Rect::new(ring_x, y0, far, y1), net);
    }

    // trunks
    let mut trunks: Vec<Trunk> = order
        .iter()
        .enumerate()
        .map(|(k, (net, side))| Trunk { net: net.clone(), side: *side, x: first_trunk + k as Nm * TRACK_PITCH, y0: Nm::MAX, y1: Nm::MIN })
        .collect();
    let pick = |trunks: &[Trunk], net: &str, side: Side| -> Option<usize> {
        trunks.iter().position(|t| t.net == net && (t.side.is_none() || t.side == Some(side)))
    };
    let half2 = VIA2_1A_SIZE / 2;
    let reach2 = half2 + VIA2_5_MET2_ENCLOSURE_ADJACENT;
    let stubs = merge_stubs(std::mem::take(&mut top.stubs));
    for stub in &stubs {
        let k = pick(&trunks, &stub.net, stub.side).ok_or_else(|| Error::Io(format!("bias layout: no trunk for {}", stub.net)))?;
        let x = trunks[k].x;
        let cy = snap_half(stub.y0, stub.y1);
        let (a, b) = match stub.side {
            Side::Left => (stub.x, x + reach2),
            Side::Right => (x - reach2, stub.x),
        };
        top.add(MET2, Rect::new(a, stub.y0, b, stub.y1), &stub.net);
        top.via(VIA2, VIA2_1A_SIZE, x, cy, &stub.net);
        trunks[k].y0 = trunks[k].y0.min(cy - TRACK_WIDTH / 2);
        trunks[k].y1 = trunks[k].y1.max(cy + TRACK_WIDTH / 2);
    }

    // links between the two copies of a shared net, under the cells
    for (k, net) in shared.iter().enumerate() {
        let cy = k as Nm * LINK_PITCH + STUB / 2;
        let a = pick(&trunks, net, Side::Left).expect("left copy");
        let b = pick(&trunks, net, Side::Right).expect("right copy");
        top.add(MET2, Rect::new(trunks[a].x - reach2, cy - STUB / 2, trunks[b].x + reach2, cy + STUB / 2), net);
        for t in [a, b] {
            top.via(VIA2, VIA2_1A_SIZE, trunks[t].x, cy, net);
            trunks[t].y0 = trunks[t].y0.min(cy - TRACK_WIDTH / 2);
            trunks[t].y1 = trunks[t].y1.max(cy + TRACK_WIDTH / 2);
        }
    }

    // rings tied to their trunks where the trunk crosses the ring's lower strip
    let pin_y = nmos_inner.y0 - ring_span - PIN_DROP;
    for (net, strip) in [("VSS", nmos_strip), ("VDD", pmos_strip)] {
        let k = pick(&trunks, net, Side::Right).expect("a trunk");
        let cy = snap_half(strip.y0, strip.y1);
        let x = trunks[k].x;
        let grow = (VIA_1A_SIZE / 2 + VIA_4A_MET1_ENCLOSURE + 5).max(STUB / 2);
        top.add(MET1, Rect::new(x - reach2, cy - grow, x + reach2, cy + grow), net);
        top.via(VIA, VIA_1A_SIZE, x, cy, net);
        top.add(MET2, Rect::new(x - reach2, cy - STUB / 2, x + reach2, cy + STUB / 2), net);
        top.via(VIA2, VIA2_1A_SIZE, x, cy, net);
        trunks[k].y0 = trunks[k].y0.min(cy - TRACK_WIDTH / 2);
        trunks[k].y1 = trunks[k].y1.max(cy + TRACK_WIDTH / 2);
    }

    // pins at the lower edge
    for pin in PINS {
        let k = pick(&trunks, pin, Side::Right).expect("a trunk");
        trunks[k].y0 = pin_y;
        let x = trunks[k].x;
        top.cell.add_port(pin, MET3, Rect::new(x - TRACK_WIDTH / 2, pin_y, x + TRACK_WIDTH / 2, pin_y + PIN_LENGTH));
    }

    let min_length = snap_up(MET3_6_AREA / TRACK_WIDTH);
    for trunk in &trunks {
        if trunk.y0 > trunk.y1 {
            return Err(Error::Io(format!("bias layout: trunk {} reaches nothing", trunk.net)));
        }
        let y1 = trunk.y1.max(trunk.y0 + min_length);
        top.add(MET3, Rect::new(trunk.x - TRACK_WIDTH / 2, trunk.y0, trunk.x + TRACK_WIDTH / 2, y1), &trunk.net);
    }
    for probe in PROBES {
        let trunk = trunks
            .iter()
            .find(|t| t.net == probe)
            .ok_or_else(|| Error::Io(format!("bias layout: the probe net {probe} has no trunk")))?;
        let cy = snap_half(trunk.y0, trunk.y1);
        top.cell.labels.push(crate::geom::Port {
            name: probe.into(),
            layer: MET3,
            rect: Rect::new(trunk.x - TRACK_WIDTH / 2, cy - TRACK_WIDTH / 2, trunk.x + TRACK_WIDTH / 2, cy + TRACK_WIDTH / 2),
        });
    }

    // the top cell's own metal must not join two nets
    if let Some((a, b)) = top.cell.net_clashes(&[MET1, MET2, MET3, MET4]).into_iter().next() {
        return Err(Error::Io(format!(
            "bias layout: {} at ({}, {}) to ({}, {}) um would join {} and {}",
            a.layer.name,
            fmt_um(a.rect.x0),
            fmt_um(a.rect.y0),
            fmt_um(a.rect.x1),
            fmt_um(a.rect.y1),
            a.net.unwrap_or_default(),
            b.net.unwrap_or_default()
        )));
    }

    let mut cell = top.cell;
    cell.instances = placed.iter().map(|p| p.at.clone()).collect();
    // matched rows of the core pair and both mirrors, for the ring and dummy check
    let mut groups = Vec::new();
    for p in &placed {
        if !MATCHED.contains(&p.part.instance) {
            continue;
        }
        let device = p.part.drawn.intent["device"].clone();
        // nets by their names in the block, so that two gates on one net read as one
        let rename = |net: &Value| -> Value {
            let name = net.as_str().unwrap_or("");
            match p.net_of(name) {
                Some(top) => json!(top),
                None => json!(format!("{}.{name}", p.part.instance)),
            }
        };
        for group in p.part.drawn.intent["groups"].as_array().into_iter().flatten() {
            let mut group = group.clone();
            group["name"] = json!(format!("{}.{}", p.part.instance, group["name"].as_str().unwrap_or("")));
            for device in group["devices"].as_array_mut().into_iter().flatten() {
                for terminal in ["gate", "drain", "source"] {
                    if let Some(net) = device.get(terminal).cloned() {
                        device[terminal] = rename(&net);
                    }
                }
            }
            if group.get("device").is_none() {
                group["device"] = device.clone();
            }
            groups.push(group);
        }
    }
    let intent = json!({
        "cell": "bias",
        "kind": "block",
        "groups": groups,
        "instances": placed.iter().map(|p| json!({
            "instance": p.part.instance,
            "cell": p.part.drawn.cell.name,
            "flip": p.at.flip,
            "dx_um": crate::units::to_um(p.at.dx),
            "dy_um": crate::units::to_um(p.at.dy),
        })).collect::<Vec<_>>(),
        "trunks": trunks.iter().map(|t| json!({
            "net": t.net,
            "x_um": crate::units::to_um(t.x),
            "y0_um": crate::units::to_um(t.y0),
            "y1_um": crate::units::to_um(t.y1.max(t.y0 + min_length)),
        })).collect::<Vec<_>>(),
        "rings": [
            {"kind": "ptap", "net": "VSS", "guards": "NMOS cells", "area_um": area_um(&nmos_inner)},
            {"kind": "ntap", "net": "VDD", "guards": "PMOS cells", "area_um": area_um(&pmos_inner)},
        ],
    });
    Ok((cell, intent))
}
