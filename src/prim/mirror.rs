//! Current mirrors on stacked MOS rows: simple, cascode and wide-swing cascode.

use super::mos::{plan_units, Finger, MosRow, Unit};
use super::pair::MAX_DUMMIES;
use super::{check_cell_name, Drawn};
use crate::device::{Dev, Polarity, MODEL_MAX_L};
use crate::error::Error;
use crate::netlist::Subckt;
use crate::route::{draw_rows, stack};
use crate::units::{fmt_um, to_um, Nm, GRID};
use serde_json::{json, Value};
use std::fmt;
use std::str::FromStr;

/// Largest entry of a ratio: 4 fingers a unit of ratio, 64 fingers a device at most.
pub const MAX_RATIO: u32 = 16;

/// Outputs of one mirror.
pub const MAX_OUTPUTS: usize = 16;

/// Fingers of a rail or cascode device for each unit of its ratio entry, unless asked otherwise.
pub const FINGERS_PER_UNIT: usize = 4;

/// Finger width of rails and cascodes unless asked otherwise.
pub const DEFAULT_W: Nm = 2_000;

/// (W/L) of the reference rail device over that of MWS. At ib = iref/4 the square law puts MWS's
/// overdrive at sqrt(10) times the rails', which leaves the rails' drains above their saturation voltage.
pub const MWS_SCALE: Nm = 40;

/// Finger width of MWS while its length can take the scaling.
pub const MWS_W: Nm = 500;

/// Design currents that the netlist states, in uA.
pub const IREF_UA: f64 = 5.0;
pub const IB_UA: f64 = 1.25;

/// Output ratios, the reference first.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Ratio(Vec<u32>);

impl Ratio {
    pub fn new(entries: &[u32]) -> Self {
        Ratio(entries.to_vec())
    }

    pub fn entries(&self) -> &[u32] {
        &self.0
    }

    pub fn reference(&self) -> u32 {
        self.0.first().copied().unwrap_or(0)
    }

    pub fn outputs(&self) -> usize {
        self.0.len().saturating_sub(1)
    }

    pub fn check(&self) -> Result<(), Error> {
        if self.0.len() < 2 {
            return Err(Error::param("ratio", self, "needs the reference and at least one output, such as 1:1"));
        }
        if self.outputs() > MAX_OUTPUTS {
            return Err(Error::param("ratio", self, format!("at most {MAX_OUTPUTS} outputs")));
        }
        if let Some((index, entry)) = self.0.iter().enumerate().find(|(_, e)| **e < 1 || **e > MAX_RATIO) {
            return Err(Error::param(
                "ratio",
                self,
                format!("entry {} is {entry}; every entry must be from 1 to {MAX_RATIO}", index + 1),
            ));
        }
        Ok(())
    }
}

impl fmt::Display for Ratio {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let text: Vec<String> = self.0.iter().map(|e| e.to_string()).collect();
        write!(f, "{}", text.join(":"))
    }
}

impl FromStr for Ratio {
    type Err = Error;

    /// Reads "1:1:1:1:1" and checks it.
    fn from_str(text: &str) -> Result<Self, Error> {
        let mut entries = Vec::new();
        for (index, part) in text.split(':').enumerate() {
            let entry = part.trim().parse::<u32>().map_err(|_| {
                Error::param(
                    "ratio",
                    text,
                    format!("entry {} ({part:?}) is not a whole number; write the ratio as 1:1:1", index + 1),
                )
            })?;
            entries.push(entry);
        }
        let ratio = Ratio(entries);
        ratio.check()?;
        Ok(ratio)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Simple,
    Cascode,
    WideSwing,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Simple => "simple",
            Kind::Cascode => "cascode",
            Kind::WideSwing => "wide-swing",
        }
    }
}

impl fmt::Display for Kind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", self.name())
    }
}

impl FromStr for Kind {
    type Err = Error;

    fn from_str(text: &str) -> Result<Self, Error> {
        match text {
            "simple" => Ok(Kind::Simple),
            "cascode" => Ok(Kind::Cascode),
            "wide-swing" => Ok(Kind::WideSwing),
            _ => Err(Error::param("kind", text, "one of simple, cascode, wide-swing")),
        }
    }
}

/// Finger size of a group of devices, and its finger count (for each unit of ratio, or in all).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Size {
    pub w: Nm,
    pub l: Nm,
    pub fingers: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mirror {
    pub kind: Kind,
    pub dev: Dev,
    pub ratio: Ratio,
    /// Finger width and length of the rail devices, and of the cascodes unless `cascode` is set.
    pub w: Nm,
    pub l: Nm,
    /// Rail fingers for each unit of ratio.
    pub fingers: usize,
    /// Cascode size, fingers for each unit of ratio.
    pub cascode: Option<Size>,
    /// MWS size, fingers in all; without it MWS is sized from the rails.
    pub bias: Option<Size>,
    /// Design currents into (NMOS) or out of (PMOS) iref and ib, in uA, for the netlist header.
    pub design_ua: (f64, f64),
    pub dummies: usize,
    /// Stacked rows that the rail devices are split over, each with an equal share of every device.
    pub rail_rows: usize,
}

/// One matched device of a row, with its nets.
#[derive(Clone)]
struct Member {
    name: String,
    gate: String,
    source: String,
    drain: String,
    units: usize,
}

impl Mirror {
    pub fn new(kind: Kind, dev: Dev, ratio: Ratio, l: Nm) -> Self {
        Mirror {
            kind,
            dev,
            ratio,
            w: DEFAULT_W,
            l,
            fingers: FINGERS_PER_UNIT,
            cascode: None,
            bias: None,
            design_ua: (IREF_UA, IB_UA),
            dummies: 1,
            rail_rows: 1,
        }
    }

    pub fn simple(dev: Dev, ratio: Ratio, l: Nm) -> Self {
        Mirror::new(Kind::Simple, dev, ratio, l)
    }

    pub fn cascode(dev: Dev, ratio: Ratio, l: Nm) -> Self {
        Mirror::new(Kind::Cascode, dev, ratio, l)
    }

    pub fn wide_swing(dev: Dev, ratio: Ratio, l: Nm) -> Self {
        Mirror::new(Kind::WideSwing, dev, ratio, l)
    }

    pub fn with_w(mut self, w: Nm) -> Self {
        self.w = w;
        self
    }

    /// Rail fingers for each unit of ratio.
    pub fn with_fingers(mut self, fingers: usize) -> Self {
        self.fingers = fingers;
        self
    }

    /// Cascodes of their own size, `fingers` for each unit of ratio.
    pub fn with_cascode(mut self, cascode: Size) -> Self {
        self.cascode = Some(cascode);
        self
    }

    /// MWS of its own size, `fingers` in all.
    pub fn with_bias_device(mut self, bias: Size) -> Self {
        self.bias = Some(bias);
        self
    }

    /// Splits the rail devices over `rows` stacked rows.
    pub fn with_rail_rows(mut self, rows: usize) -> Self {
        self.rail_rows = rows;
        self
    }

    pub fn with_design_currents(mut self, iref_ua: f64, ib_ua: f64) -> Self {
        self.design_ua = (iref_ua, ib_ua);
        self
    }

    fn cascode_size(&self) -> Size {
        self.cascode.unwrap_or(Size { w: self.w, l: self.l, fingers: self.fingers })
    }

    /// Sets the dummies at each row end and checks the whole mirror.
    pub fn with_dummies(mut self, dummies: usize) -> Result<Self, Error> {
        self.dummies = dummies;
        self.check()?;
        Ok(self)
    }

    /// Checks every parameter, in the order the command line takes them.
    pub fn check(&self) -> Result<(), Error> {
        self.dev.check_mos(self.w, self.l)?;
        self.ratio.check()?;
        if self.fingers < 2 || self.fingers % 2 != 0 {
            return Err(Error::param("fingers", self.fingers, "rail fingers for each unit of ratio must be even"));
        }
        if self.rail_rows == 0 {
            return Err(Error::param("rail_rows", 0, "the rail devices need at least one row"));
        }
        let rail = self.rail_members();
        if let Some(member) = rail.iter().find(|m| m.units % self.rail_rows != 0) {
            return Err(Error::param(
                "rail_rows",
                self.rail_rows,
                format!(
                    "{} has {} two-finger units, which do not split evenly over {} rows; every rail device needs the same unit count in each row",
                    member.name, member.units, self.rail_rows
                ),
            ));
        }
        let odd = rail.iter().filter(|m| (m.units / self.rail_rows) % 2 == 1).count();
        if odd > 1 && self.rail_rows > 1 && self.rail_rows % 2 == 1 {
            return Err(Error::param(
                "rail_rows",
                self.rail_rows,
                format!(
                    "{odd} rail devices have an odd unit count in each row; their centre units balance only over an even number of rows"
                ),
            ));
        }
        if odd > 1 && self.rail_rows == 1 {
            return Err(Error::param(
                "fingers",
                self.fingers,
                format!(
                    "ratio {} with {} fingers a unit leaves {odd} rail devices with an odd count of two-finger units; a common-centroid row can centre only one",
                    self.ratio, self.fingers
                ),
            ));
        }
        if self.kind != Kind::Simple {
            let cascode = self.cascode_size();
            self.dev.check_mos(cascode.w, cascode.l)?;
            if cascode.fingers < 2 || cascode.fingers % 2 != 0 {
                return Err(Error::param("fingers", cascode.fingers, "cascode fingers for each unit of ratio must be even"));
            }
        }
        let largest = *self.ratio.entries().iter().max().unwrap_or(&1) as usize;
        let most = largest * self.fingers.max(self.cascode_size().fingers);
        if most > crate::device::MAX_FINGERS {
            return Err(Error::param(
                "fingers",
                most,
                format!("a device may have at most {} fingers", crate::device::MAX_FINGERS),
            ));
        }
        if self.dummies > MAX_DUMMIES {
            return Err(Error::param(
                "dummies",
                self.dummies,
                format!("from 0 to {MAX_DUMMIES} dummies at each row end"),
            ));
        }
        if self.kind == Kind::WideSwing {
            let (w, l) = self.bias_size()?;
            self.dev.check_mos(w, l)?;
            let fingers = self.bias.map_or(2, |b| b.fingers);
            if fingers < 2 || fingers % 2 != 0 {
                return Err(Error::param("fingers", fingers, "MWS needs an even finger count"));
            }
        }
        Ok(())
    }

    /// The supply rail that the sources sit on.
    pub fn rail(&self) -> &'static str {
        match self.dev.polarity() {
            Some(Polarity::P) => "VDD",
            _ => "VSS",
        }
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec!["iref".to_string()];
        if self.kind == Kind::WideSwing {
            ports.push("ib".into());
        }
        for k in 1..=self.ratio.outputs() {
            ports.push(format!("out{k}"));
        }
        ports.push(self.rail().into());
        ports.push("B".into());
        ports
    }

    /// Finger width and length of MWS: its own size if given, or two fingers at (W/L) of M1 over
    /// MWS_SCALE.
    pub fn bias_size(&self) -> Result<(Nm, Nm), Error> {
        if let Some(bias) = self.bias {
            return Ok((bias.w, bias.l));
        }
        let rail_fingers = self.fingers as Nm * self.ratio.reference() as Nm;
        // 2 w_f / L = rail_fingers w / (l MWS_SCALE)
        let length = 2 * MWS_W * self.l * MWS_SCALE / (rail_fingers * self.w);
        let (w, l) = if length >= self.l {
            (MWS_W, length)
        } else {
            (rail_fingers * self.w / (2 * MWS_SCALE), self.l)
        };
        let (w, l) = (round_to_grid(w), round_to_grid(l));
        if l > MODEL_MAX_L {
            return Err(Error::param(
                "l",
                fmt_um(self.l),
                format!(
                    "MWS would need L = {} um at W = {} um, past the kit's {} um",
                    fmt_um(l),
                    fmt_um(w),
                    fmt_um(MODEL_MAX_L)
                ),
            ));
        }
        Ok((w, l))
    }

    fn rail_members(&self) -> Vec<Member> {
        let rail = self.rail();
        self.ratio
            .entries()
            .iter()
            .enumerate()
            .map(|(index, entry)| {
                let (name, drain) = if index == 0 {
                    let drain = match self.kind {
                        Kind::Simple => "iref",
                        Kind::Cascode => "g1",
                        Kind::WideSwing => "d1",
                    };
                    ("M1".to_string(), drain.to_string())
                } else {
                    let drain = match self.kind {
                        Kind::Simple => format!("out{index}"),
                        _ => format!("d2_{index}"),
                    };
                    (format!("M2_{index}"), drain)
                };
                let gate = if self.kind == Kind::Cascode { "g1" } else { "iref" };
                Member {
                    name,
                    gate: gate.into(),
                    source: rail.into(),
                    drain,
                    units: *entry as usize * self.fingers / 2,
                }
            })
            .collect()
    }

    fn cascode_members(&self) -> Vec<Member> {
        self.ratio
            .entries()
            .iter()
            .enumerate()
            .map(|(index, entry)| {
                let gate = if self.kind == Kind::WideSwing { "ib" } else { "iref" };
                let (name, source, drain) = if index == 0 {
                    let source = if self.kind == Kind::WideSwing { "d1" } else { "g1" };
                    ("M3".to_string(), source.to_string(), "iref".to_string())
                } else {
                    (format!("M4_{index}"), format!("d2_{index}"), format!("out{index}"))
                };
                Member {
                    name,
                    gate: gate.into(),
                    source,
                    drain,
                    units: *entry as usize * self.cascode_size().fingers / 2,
                }
            })
            .collect()
    }

    /// Common-centroid order of the rail: one unit of each device in turn, then the mirror image,
    /// with the odd unit of a device (at most one) in the middle.
    fn centroid(members: &[Member]) -> Vec<Unit> {
        let mut half = Vec::new();
        let mut left: Vec<usize> = members.iter().map(|m| m.units / 2).collect();
        while left.iter().any(|n| *n > 0) {
            for (index, count) in left.iter_mut().enumerate() {
                if *count > 0 {
                    half.push(index);
                    *count -= 1;
                }
            }
        }
        let middle: Vec<usize> = (0..members.len()).filter(|i| members[*i].units % 2 == 1).collect();
        let order = half.iter().chain(middle.iter()).chain(half.iter().rev());
        order.map(|index| unit(&members[*index])).collect()
    }

    /// Rail rows, bottom first, each with an equal share of every device in centroid order. We mirror
    /// every second row, so that devices with an odd share, side by side at the centre, balance over
    /// each pair of rows. A row that is a palindrome is left as it is.
    fn rail_orders(&self, members: &[Member]) -> Vec<Vec<Unit>> {
        let share: Vec<Member> = members
            .iter()
            .map(|member| Member { units: member.units / self.rail_rows, ..member.clone() })
            .collect();
        let order = Mirror::centroid(&share);
        (0..self.rail_rows)
            .map(|row| if row % 2 == 1 { order.iter().rev().cloned().collect() } else { order.clone() })
            .collect()
    }

    /// Each device's units side by side, parted by diffusion breaks.
    fn grouped(members: &[Member]) -> Vec<Unit> {
        members
            .iter()
            .flat_map(|member| std::iter::repeat_with(|| unit(member)).take(member.units))
            .collect()
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let rail_members = self.rail_members();
        let mut groups: Vec<(String, Vec<MosRow>, Vec<Member>)> = Vec::new();

        // rail rows, and the cascodes above them
        let rail_rows = self
            .rail_orders(&rail_members)
            .iter()
            .map(|units| {
                MosRow::new(self.dev, self.w, self.l, "B", plan_units(units, self.dummies, "B"))
                    .with_joined(&[&rail_members[0].gate])
            })
            .collect();
        groups.push(("rail".into(), rail_rows, rail_members));
        if self.kind != Kind::Simple {
            let members = self.cascode_members();
            let size = self.cascode_size();
            let row = MosRow::new(self.dev, size.w, size.l, "B", plan_units(&Mirror::grouped(&members), self.dummies, "B"))
                .with_joined(&["iref"]);
            groups.push(("cascode".into(), vec![row], members));
        }
        let bias = if self.kind == Kind::WideSwing {
            let (w, l) = self.bias_size()?;
            let members = vec![Member {
                name: "MWS".into(),
                gate: "ib".into(),
                source: self.rail().into(),
                drain: "ib".into(),
                units: self.bias.map_or(1, |b| b.fingers / 2),
            }];
            let row = MosRow::new(self.dev, w, l, "B", plan_units(&Mirror::grouped(&members), self.dummies, "B"))
                .with_joined(&["ib"]);
            groups.push(("bias".into(), vec![row], members));
            Some((w, l))
        } else {
            None
        };

        let labelled = groups.iter().flat_map(|(group, rows, _)| {
            rows.iter().enumerate().map(move |(index, row)| {
                let label = if rows.len() == 1 { group.clone() } else { format!("{group}{}", index + 1) };
                (label, row)
            })
        });
        let (drawn_rows, devices) = draw_rows(name, labelled)?;
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
        let (mut cell, _) = stack(name, drawn_rows, &port_refs)?;
        cell.to_origin();

        // netlist
        let mut netlist = Subckt::new(name, &port_refs);
        let polarity = if self.rail() == "VDD" { "PMOS" } else { "NMOS" };
        netlist.notes.push(format!(
            "{} {polarity} mirror {}, {}, rails W = {} um a finger, L = {} um, {} fingers a unit of ratio, {} dummies at each row end",
            self.kind,
            self.ratio,
            self.dev,
            fmt_um(self.w),
            fmt_um(self.l),
            self.fingers,
            self.dummies
        ));
        if self.rail_rows > 1 {
            netlist.notes.push(format!(
                "Rail devices split over {} rows, each row mirroring the one below",
                self.rail_rows
            ));
        }
        if self.kind != Kind::Simple {
            let cascode = self.cascode_size();
            netlist.notes.push(format!(
                "Cascodes W = {} um a finger, L = {} um, {} fingers a unit of ratio",
                fmt_um(cascode.w),
                fmt_um(cascode.l),
                cascode.fingers
            ));
        }
        let flow = if polarity == "PMOS" { "out of" } else { "into" };
        match bias {
            Some((w, l)) => {
                let fingers = self.bias.map_or(2, |b| b.fingers);
                let rule = if self.bias.is_some() {
                    "sized by the caller".to_string()
                } else {
                    format!("(W/L) of M1 over {MWS_SCALE}")
                };
                netlist.notes.push(format!("MWS: {fingers} fingers of W = {} um, L = {} um, {rule}", fmt_um(w), fmt_um(l)));
                let (iref, ib) = self.design_ua;
                netlist.notes.push(format!("Design currents: iref {iref} uA {flow} iref, ib {ib} uA {flow} ib"));
            }
            None => netlist.notes.push(format!("Design current: iref {} uA {flow} iref", self.design_ua.0)),
        }
        netlist.notes.push("Dummies (XDUM) have the gate on B and both diffusions on the net they abut.".into());
        netlist.instances = devices;

        // intent
        let groups: Vec<Value> = groups
            .iter()
            .map(|(group, rows, members)| {
                let orders: Vec<Vec<String>> =
                    rows.iter().map(|row| row.fingers.iter().map(finger_label).collect()).collect();
                json!({
                    "name": group,
                    "w_um": to_um(rows[0].w),
                    "l_um": to_um(rows[0].l),
                    "devices": members.iter().map(|m| json!({
                        "name": m.name,
                        "drain": m.drain,
                        "gate": m.gate,
                        "source": m.source,
                        "fingers": 2 * m.units,
                    })).collect::<Vec<_>>(),
                    "rows": orders,
                    "dummies": self.dummies,
                })
            })
            .collect();
        let intent = json!({
            "cell": name,
            "kind": "mirror",
            "mirror": self.kind.name(),
            "device": self.dev.name(),
            "ratio": self.ratio.to_string(),
            "bulk": "B",
            "rail": self.rail(),
            "design_iref_ua": self.design_ua.0,
            "design_ib_ua": if self.kind == Kind::WideSwing { json!(self.design_ua.1) } else { Value::Null },
            "groups": groups,
        });
        Ok(Drawn { cell, netlist, intent })
    }
}

fn unit(member: &Member) -> Unit {
    Unit {
        device: member.name.clone(),
        gate: member.gate.clone(),
        source: member.source.clone(),
        drain: member.drain.clone(),
    }
}

fn finger_label(finger: &Finger) -> String {
    finger.device.clone().unwrap_or_else(|| "dummy".into())
}

fn round_to_grid(value: Nm) -> Nm {
    (value + GRID / 2).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::um;

    fn one_um() -> Nm {
        um(1.0)
    }

    fn ratio(entries: &[u32]) -> Ratio {
        Ratio::new(entries)
    }

    fn instance<'a>(drawn: &'a Drawn, name: &str) -> &'a crate::netlist::Instance {
        drawn.netlist.instances.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("{name}"))
    }

    #[test]
    fn ratio_refusals() {
        for bad in [&[1][..], &[], &[0, 1], &[1, 17], &[17, 1]] {
            let err = ratio(bad).check().unwrap_err();
            assert!(matches!(err, Error::Param { ref param, .. } if param == "ratio"), "{bad:?}: {err}");
        }
        assert!(ratio(&[1, 16]).check().is_ok());
        assert!(ratio(&[16, 1]).check().is_ok());
        assert!(ratio(&[1; MAX_OUTPUTS + 1]).check().is_ok());
        assert!(ratio(&[1; MAX_OUTPUTS + 2]).check().is_err());
        for bad in ["1", "1:x", "1::1", "", "1:-1", "1:1.5", "0:1", "1:17"] {
            assert!(bad.parse::<Ratio>().is_err(), "{bad}");
        }
        assert_eq!("1:2:4".parse::<Ratio>().unwrap(), ratio(&[1, 2, 4]));
    }

    #[test]
    fn wide_swing_nets() {
        let drawn = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), one_um())
            .with_dummies(1)
            .unwrap()
            .draw("mir_ws")
            .unwrap();
        assert_eq!(
            drawn.netlist.ports,
            ["iref", "ib", "out1", "out2", "out3", "out4", "VSS", "B"]
        );
        assert_eq!(instance(&drawn, "XM1_1").nets, ["d1", "iref", "VSS", "B"]);
        assert_eq!(instance(&drawn, "XM2_3_4").nets, ["d2_3", "iref", "VSS", "B"]);
        assert_eq!(instance(&drawn, "XM3_1").nets, ["iref", "ib", "d1", "B"]);
        assert_eq!(instance(&drawn, "XM4_2_1").nets, ["out2", "ib", "d2_2", "B"]);
        assert_eq!(instance(&drawn, "XMWS1").nets, ["ib", "ib", "VSS", "B"]);
        let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
        assert_eq!(count("XM1_"), 4);
        assert_eq!(count("XM2_4_"), 4);
        assert_eq!(count("XM3_"), 4);
        assert_eq!(count("XM4_1_"), 4);
        assert_eq!(count("XMWS"), 2);
        let mut names: Vec<&str> = drawn.netlist.instances.iter().map(|i| i.name.as_str()).collect();
        let total = names.len();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), total, "instance names repeat");
        let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, drawn.netlist.ports);
    }

    #[test]
    fn rail_is_a_palindrome_of_equal_share() {
        let mirror = Mirror::simple(Dev::Nfet01v8, ratio(&[1, 2, 3]), one_um());
        let drawn = mirror.draw("m").unwrap();
        let order: Vec<String> = drawn.intent["groups"][0]["rows"][0]
            .as_array()
            .unwrap()
            .iter()
            .map(|v| v.as_str().unwrap().to_string())
            .collect();
        let mut reversed = order.clone();
        reversed.reverse();
        assert_eq!(order, reversed);
        for (device, fingers) in [("M1", 4), ("M2_1", 8), ("M2_2", 12)] {
            assert_eq!(order.iter().filter(|d| *d == device).count(), fingers, "{device}");
        }
    }

    #[test]
    fn cascode_and_simple_nets() {
        let drawn = Mirror::cascode(Dev::Nfet01v8, ratio(&[1, 1]), one_um()).draw("c").unwrap();
        assert_eq!(drawn.netlist.ports, ["iref", "out1", "VSS", "B"]);
        assert_eq!(instance(&drawn, "XM1_1").nets, ["g1", "g1", "VSS", "B"]);
        assert_eq!(instance(&drawn, "XM2_1_1").nets, ["d2_1", "g1", "VSS", "B"]);
        assert_eq!(instance(&drawn, "XM3_1").nets, ["iref", "iref", "g1", "B"]);
        assert_eq!(instance(&drawn, "XM4_1_1").nets, ["out1", "iref", "d2_1", "B"]);
        let drawn = Mirror::simple(Dev::Pfet01v8, ratio(&[1, 1]), one_um()).draw("s").unwrap();
        assert_eq!(drawn.netlist.ports, ["iref", "out1", "VDD", "B"]);
        assert_eq!(instance(&drawn, "XM1_1").nets, ["iref", "iref", "VDD", "B"]);
        assert_eq!(instance(&drawn, "XM2_1_1").nets, ["out1", "iref", "VDD", "B"]);
    }

    #[test]
    fn mws_scales_with_the_reference() {
        let mirror = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1]), one_um());
        assert_eq!(mirror.bias_size().unwrap(), (500, 5000));
        // a wide reference would need MWS shorter than the rails: keep L, narrow W instead
        let wide = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[16, 1]), one_um()).with_w(um(4.0));
        let (w, l) = wide.bias_size().unwrap();
        assert_eq!(l, 1000);
        assert_eq!(w, 16 * 4 * 4000 / (2 * 40));
        // (W/L) of M1 over MWS is MWS_SCALE in both cases
        for mirror in [mirror, wide] {
            let (w, l) = mirror.bias_size().unwrap();
            let m1 = 4.0 * mirror.ratio.reference() as f64 * mirror.w as f64 / mirror.l as f64;
            let mws = 2.0 * w as f64 / l as f64;
            assert!((m1 / mws - MWS_SCALE as f64).abs() < 0.5, "{}", m1 / mws);
        }
        let long = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1]), um(50.0)).with_w(420);
        assert!(long.check().is_err());
    }

    #[test]
    fn own_sizes_for_rails_cascodes_and_mws() {
        let sink = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), um(4.0))
            .with_fingers(12)
            .with_cascode(Size { w: um(2.0), l: um(1.0), fingers: 8 })
            .with_bias_device(Size { w: 500, l: um(8.0), fingers: 2 });
        let drawn = sink.draw("sink").unwrap();
        let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
        assert_eq!((count("XM1_"), count("XM2_3_"), count("XM3_"), count("XM4_4_"), count("XMWS")), (12, 12, 8, 8, 2));
        let params = |name: &str| drawn.netlist.instances.iter().find(|i| i.name == name).unwrap().params.clone();
        assert_eq!(params("XM1_1")[1].1, "4");
        assert_eq!(params("XM3_1")[1].1, "1");
        assert_eq!(params("XMWS1"), [("W".to_string(), "0.5".to_string()), ("L".to_string(), "8".to_string())]);
        // five devices of five units each cannot share one centre
        let odd = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), um(4.0)).with_fingers(10);
        assert!(odd.check().unwrap_err().to_string().contains("odd"));
        // one odd device sits in the middle
        let centred = Mirror::simple(Dev::Nfet01v8, ratio(&[1, 2]), one_um()).with_fingers(2);
        let order: Vec<String> = centred.draw("c").unwrap().intent["groups"][0]["rows"][0]
            .as_array()
            .unwrap()
            .iter()
            .map(|v| v.as_str().unwrap().to_string())
            .collect();
        let mut reversed = order.clone();
        reversed.reverse();
        assert_eq!(order, reversed);
        assert!(Mirror::simple(Dev::Nfet01v8, ratio(&[1, 1]), one_um()).with_fingers(3).check().is_err());
        let mws_odd = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1]), one_um()).with_bias_device(Size { w: 500, l: 8000, fingers: 1 });
        assert!(mws_odd.check().is_err());
    }

    fn labels(row: &Value) -> Vec<String> {
        row.as_array().unwrap().iter().map(|v| v.as_str().unwrap().to_string()).collect()
    }

    fn sink() -> Mirror {
        Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), um(8.0))
            .with_w(um(2.0))
            .with_fingers(20)
            .with_cascode(Size { w: um(2.0), l: um(1.0), fingers: 8 })
            .with_bias_device(Size { w: 500, l: um(8.0), fingers: 2 })
    }

    #[test]
    fn sink_rails_over_five_and_ten_rows() {
        let flat = sink().draw("sink").unwrap();
        let flat_width = flat.cell.bbox().unwrap().width();
        for (rows, each) in [(5, 4), (10, 2)] {
            let drawn = sink().with_rail_rows(rows).draw("sink").unwrap();
            let groups = drawn.intent["groups"].as_array().unwrap();
            assert_eq!(groups[0]["name"], "rail");
            let rail = groups[0]["rows"].as_array().unwrap();
            assert_eq!(rail.len(), rows);
            for row in rail {
                let row = labels(row);
                assert_eq!((row.first().unwrap().as_str(), row.last().unwrap().as_str()), ("dummy", "dummy"));
                assert!(row[1] != "dummy" && row[row.len() - 2] != "dummy", "{row:?}");
                for device in ["M1", "M2_1", "M2_2", "M2_3", "M2_4"] {
                    assert_eq!(row.iter().filter(|d| *d == device).count(), each, "{rows} rows, {device}");
                }
            }
            for pair in rail.chunks(2).filter(|pair| pair.len() == 2) {
                let mut mirrored = labels(&pair[1]);
                mirrored.reverse();
                assert_eq!(labels(&pair[0]), mirrored);
            }
            for device in groups[0]["devices"].as_array().unwrap() {
                assert_eq!(device["fingers"], 20);
            }
            assert_eq!((groups[1]["rows"].as_array().unwrap().len(), groups[2]["rows"].as_array().unwrap().len()), (1, 1));

            let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
            assert_eq!((count("XM1_"), count("XM2_4_"), count("XM3_"), count("XMWS")), (20, 20, 8, 2));
            // two a rail row, ten on the cascode row with its breaks, two beside MWS
            assert_eq!(count("XDUM"), 2 * rows + 12);
            let mut names: Vec<&str> = drawn.netlist.instances.iter().map(|i| i.name.as_str()).collect();
            let total = names.len();
            names.sort();
            names.dedup();
            assert_eq!(names.len(), total, "instance names repeat");
            assert_eq!(instance(&drawn, "XM1_20").nets, ["d1", "iref", "VSS", "B"]);
            assert_eq!(drawn.netlist.ports, flat.netlist.ports);
            let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(ports, drawn.netlist.ports);
            assert!(drawn.cell.bbox().unwrap().width() < flat_width, "{rows} rows");
        }
    }

    #[test]
    fn pmos_rails_over_two_rows_keep_the_odd_unit_centred() {
        let mirror = Mirror::wide_swing(Dev::Pfet01v8, ratio(&[2, 2, 4, 1]), um(4.0))
            .with_fingers(4)
            .with_cascode(Size { w: um(2.0), l: um(1.0), fingers: 2 })
            .with_bias_device(Size { w: um(1.0), l: um(18.0), fingers: 2 })
            .with_rail_rows(2);
        let drawn = mirror.draw("pmir").unwrap();
        let rail = drawn.intent["groups"][0]["rows"].as_array().unwrap().clone();
        assert_eq!(rail.len(), 2);
        for row in &rail {
            let order = labels(row);
            let mut reversed = order.clone();
            reversed.reverse();
            assert_eq!(order, reversed);
            for (device, fingers) in [("M1", 4), ("M2_1", 4), ("M2_2", 8), ("M2_3", 2)] {
                assert_eq!(order.iter().filter(|d| *d == device).count(), fingers, "{device}");
            }
            assert_eq!(order[order.len() / 2 - 1..order.len() / 2 + 1], ["M2_3", "M2_3"]);
        }
        assert_eq!(drawn.netlist.ports, ["iref", "ib", "out1", "out2", "out3", "VDD", "B"]);
    }

    #[test]
    fn dummies_at_both_ends_of_every_rail_row() {
        let drawn = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), one_um())
            .with_rail_rows(2)
            .with_dummies(2)
            .unwrap()
            .draw("mir_ws_fold")
            .unwrap();
        let rail = drawn.intent["groups"][0]["rows"].as_array().unwrap().clone();
        assert_eq!(rail.len(), 2);
        for row in &rail {
            let order = labels(row);
            assert_eq!(order.len(), 14);
            assert_eq!(order[..2], ["dummy", "dummy"]);
            assert_eq!(order[12..], ["dummy", "dummy"]);
            assert!(order[2..12].iter().all(|d| d != "dummy"));
        }
        assert_eq!(labels(&rail[0])[2..12], ["M1", "M1", "M2_1", "M2_1", "M2_2", "M2_2", "M2_3", "M2_3", "M2_4", "M2_4"]);
    }

    #[test]
    fn one_rail_row_by_default() {
        let mirror = Mirror::wide_swing(Dev::Nfet01v8, ratio(&[1, 1, 1, 1, 1]), one_um());
        assert_eq!(mirror.rail_rows, 1);
        let plain = mirror.draw("mir_ws").unwrap();
        let one = mirror.clone().with_rail_rows(1).draw("mir_ws").unwrap();
        assert_eq!(plain.cell, one.cell);
        assert_eq!(plain.netlist, one.netlist);
        assert_eq!(plain.intent, one.intent);
        assert_eq!(plain.intent["groups"][0]["rows"].as_array().unwrap().len(), 1);
        assert!(!plain.netlist.notes.iter().any(|n| n.contains("rows")));
    }

    #[test]
    fn rail_rows_refusals() {
        let rail_rows = |err: Error| matches!(err, Error::Param { ref param, .. } if param == "rail_rows");
        // 10 units a device over 3 or 4 rows
        for rows in [0, 3, 4, 11] {
            let err = sink().with_rail_rows(rows).check().unwrap_err();
            assert!(rail_rows(err.clone()), "{rows}: {err}");
        }
        let err = sink().with_rail_rows(3).check().unwrap_err().to_string();
        assert!(err.contains("M1 has 10 two-finger units"), "{err}");
        // three devices with one unit in each of three rows cannot balance
        let odd = Mirror::simple(Dev::Nfet01v8, ratio(&[1, 1, 1]), one_um()).with_fingers(6).with_rail_rows(3);
        assert!(rail_rows(odd.check().unwrap_err()));
        assert!(Mirror::simple(Dev::Nfet01v8, ratio(&[1, 1, 1]), one_um()).with_fingers(4).with_rail_rows(2).check().is_ok());
        assert!(Mirror::simple(Dev::Nfet01v8, ratio(&[1, 1]), one_um()).with_rail_rows(0).with_dummies(1).is_err());
        assert!(sink().with_rail_rows(0).draw("s").is_err());
    }

    #[test]
    fn with_dummies_checks() {
        let mirror = Mirror::simple(Dev::Nfet01v8, ratio(&[1, 1]), one_um());
        assert!(mirror.clone().with_dummies(MAX_DUMMIES).is_ok());
        assert!(mirror.with_dummies(MAX_DUMMIES + 1).is_err());
        let bad = Mirror::simple(Dev::Nfet01v8, ratio(&[1]), one_um());
        assert!(bad.with_dummies(1).is_err());
        let resistor = Mirror::simple(Dev::ResXhighPo, ratio(&[1, 1]), one_um());
        assert!(resistor.draw("r").is_err());
    }
}
