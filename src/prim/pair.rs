//! Interdigitated and common-centroid pairs on one MOS row.

use super::mos::{plan_units, MosRow, Unit};
use crate::route::{draw_rows, stack};
use super::{check_cell_name, Drawn};
use crate::device::{check_fingers, Dev};
use crate::error::Error;
use crate::netlist::Subckt;
use crate::units::{fmt_um, Nm};
use serde_json::json;

/// Largest dummy count at each row end.
pub const MAX_DUMMIES: usize = 4;

/// Rows of a pair: one, or two with the second row's letters swapped.
pub const MAX_ROWS: usize = 2;

/// Port order of a pair cell with a common source.
pub const PORTS: [&str; 6] = ["DA", "DB", "GA", "GB", "S", "B"];

/// Port order of a pair cell whose devices have sources of their own.
pub const SPLIT_PORTS: [&str; 7] = ["DA", "DB", "GA", "GB", "SA", "SB", "B"];

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub dev: Dev,
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device.
    pub fingers: usize,
    /// Unit order of the first row.
    pub pattern: String,
    pub dummies: usize,
    pub rows: usize,
    /// Fingers of B where they differ from A's (a 1 to 4 pair, for example).
    pub fingers_b: Option<usize>,
    /// A and B each have a source of their own, parted by diffusion breaks.
    pub split_source: bool,
}

impl Pair {
    pub fn new(dev: Dev, w: Nm, l: Nm, fingers: usize, pattern: &str) -> Self {
        Pair {
            dev,
            w,
            l,
            fingers,
            pattern: pattern.to_string(),
            dummies: 1,
            rows: 1,
            fingers_b: None,
            split_source: false,
        }
    }

    pub fn with_fingers_b(mut self, fingers: usize) -> Self {
        self.fingers_b = Some(fingers);
        self
    }

    pub fn with_split_source(mut self) -> Self {
        self.split_source = true;
        self
    }

    pub fn ports(&self) -> &'static [&'static str] {
        if self.split_source {
            &SPLIT_PORTS
        } else {
            &PORTS
        }
    }

    fn fingers_of_b(&self) -> usize {
        self.fingers_b.unwrap_or(self.fingers)
    }

    /// Two rows give ABBA over BAAB; each row holds half of each device's fingers.
    pub fn with_rows(mut self, rows: usize) -> Self {
        self.rows = rows;
        self
    }

    pub fn with_dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
        self
    }

    /// Checks every parameter, in the order the command line takes them.
    pub fn check(&self) -> Result<(), Error> {
        self.dev.check_mos(self.w, self.l)?;
        check_fingers(self.fingers)?;
        check_fingers(self.fingers_of_b())?;
        if self.rows == 0 || self.rows > MAX_ROWS {
            return Err(Error::param("rows", self.rows, format!("from 1 to {MAX_ROWS} rows")));
        }
        for fingers in [self.fingers, self.fingers_of_b()] {
            if fingers % (2 * self.rows) != 0 {
                return Err(Error::param(
                    "fingers",
                    fingers,
                    format!("{} rows need a multiple of {} fingers a device", self.rows, 2 * self.rows),
                ));
            }
        }
        check_pattern_counts(&self.pattern, self.fingers / self.rows, self.fingers_of_b() / self.rows)?;
        if self.dummies > MAX_DUMMIES {
            return Err(Error::param(
                "dummies",
                self.dummies,
                format!("from 0 to {MAX_DUMMIES} dummies at each row end"),
            ));
        }
        Ok(())
    }

    /// Units of one row; odd rows after the first swap A and B where the devices are equal, and
    /// repeat the pattern where they are not, so each row holds its share of both.
    fn units(&self, row: usize) -> Vec<Unit> {
        let swap = row % 2 == 1 && self.fingers_of_b() == self.fingers;
        self.pattern
            .chars()
            .map(|letter| match (swap, letter) {
                (true, 'A') => 'B',
                (true, 'B') => 'A',
                _ => letter,
            })
            .map(|letter| Unit {
                device: letter.to_string(),
                gate: format!("G{letter}"),
                source: if self.split_source { format!("S{letter}") } else { "S".into() },
                drain: format!("D{letter}"),
            })
            .collect()
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let rows: Vec<MosRow> = (0..self.rows)
            .map(|row| MosRow::new(self.dev, self.w, self.l, "B", plan_units(&self.units(row), self.dummies, "B")))
            .collect();
        let (mut drawn_rows, devices) =
            draw_rows(name, rows.iter().enumerate().map(|(index, row)| (format!("row{}", index + 1), row)))?;
        let mut cell = if self.rows == 1 {
            let mut only = drawn_rows.remove(0).cell;
            only.name = name.to_string();
            only
        } else {
            stack(name, drawn_rows, self.ports())?.0
        };
        cell.to_origin();

        let mut netlist = Subckt::new(name, self.ports());
        netlist.notes.push(format!(
            "{} pair, W = {} um, L = {} um, {} fingers a device, pattern {}{}, {} dummies at each end",
            self.dev,
            fmt_um(self.w),
            fmt_um(self.l),
            if self.fingers_of_b() == self.fingers {
                self.fingers.to_string()
            } else {
                format!("{} and {}", self.fingers, self.fingers_of_b())
            },
            self.pattern,
            match (self.rows, self.fingers_of_b() == self.fingers) {
                (1, _) => "",
                (_, true) => " over its A/B swap",
                (_, false) => " on each row",
            },
            self.dummies
        ));
        netlist.notes.push("Dummies (XDUM) have the gate on B and both diffusions on the source they abut.".into());
        netlist.instances = devices;

        let orders: Vec<Vec<String>> = rows
            .iter()
            .map(|row| {
                row.fingers
                    .iter()
                    .map(|f| f.device.clone().unwrap_or_else(|| "dummy".into()))
                    .collect()
            })
            .collect();
        let intent = json!({
            "cell": name,
            "kind": "pair",
            "device": self.dev.name(),
            "w_um": crate::units::to_um(self.w),
            "l_um": crate::units::to_um(self.l),
            "bulk": "B",
            "groups": [{
                "name": "pair",
                "pattern": self.pattern,
                "devices": [
                    {"name": "A", "drain": "DA", "gate": "GA", "source": if self.split_source { "SA" } else { "S" }, "fingers": self.fingers},
                    {"name": "B", "drain": "DB", "gate": "GB", "source": if self.split_source { "SB" } else { "S" }, "fingers": self.fingers_of_b()}
                ],
                "rows": orders,
                "dummies": self.dummies
            }]
        });
        Ok(Drawn {
            cell,
            netlist,
            intent,
        })
    }
}

/// A row's pattern: A and B only, each letter a unit of two fingers, each device at least once
/// and `fingers / 2` units of each, `fingers` being each device's fingers in the row.
pub fn check_pattern(pattern: &str, fingers: usize) -> Result<(), Error> {
    check_pattern_counts(pattern, fingers, fingers)
}

/// As `check_pattern`, with `fingers_a / 2` units of A and `fingers_b / 2` of B.
pub fn check_pattern_counts(pattern: &str, fingers_a: usize, fingers_b: usize) -> Result<(), Error> {
    if let Some((index, letter)) = pattern.chars().enumerate().find(|(_, c)| *c != 'A' && *c != 'B') {
        return Err(Error::param(
            "pattern",
            pattern,
            format!("letter {letter:?} at position {} is not A or B", index + 1),
        ));
    }
    let count_a = pattern.chars().filter(|c| *c == 'A').count();
    let count_b = pattern.chars().filter(|c| *c == 'B').count();
    let (units_a, units_b) = (fingers_a / 2, fingers_b / 2);
    if count_a != units_a || count_b != units_b {
        let need = if units_a == units_b {
            format!("{fingers_a} fingers a device need {units_a} of each")
        } else {
            format!("{fingers_a} and {fingers_b} fingers need {units_a} A and {units_b} B")
        };
        return Err(Error::param(
            "pattern",
            pattern,
            format!("has {count_a} A and {count_b} B units; {need} (a letter is a unit of two fingers)"),
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::um;

    fn pair(pattern: &str) -> Pair {
        Pair::new(Dev::Nfet01v8, um(2.0), um(1.0), 4, pattern).with_dummies(1)
    }

    #[test]
    fn draws_abba_and_abab() {
        for pattern in ["ABBA", "ABAB"] {
            let drawn = pair(pattern).draw("pair_n").unwrap();
            assert_eq!(drawn.netlist.instances.len(), 10);
            let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
            for port in PORTS {
                assert!(ports.contains(&port), "{port} in {ports:?}");
            }
            let rows = &drawn.intent["groups"][0]["rows"][0];
            assert_eq!(rows.as_array().unwrap().len(), 10);
            assert_eq!(rows[0], "dummy");
            assert_eq!(rows[9], "dummy");
        }
    }

    #[test]
    fn abba_is_symmetric() {
        let drawn = pair("ABBA").draw("p").unwrap();
        let order: Vec<String> = drawn.intent["groups"][0]["rows"][0]
            .as_array()
            .unwrap()
            .iter()
            .map(|v| v.as_str().unwrap().to_string())
            .collect();
        let mut reversed = order.clone();
        reversed.reverse();
        assert_eq!(order, reversed);
    }

    #[test]
    fn refuses_bad_patterns() {
        for bad in ["ABBC", "abba", "AABBB", "AAAA", "ABB", ""] {
            let err = pair(bad).draw("p").unwrap_err();
            assert!(matches!(err, Error::Param { ref param, .. } if param == "pattern"), "{bad}: {err}");
        }
        let err = pair("ABXA").check().unwrap_err().to_string();
        assert!(err.contains("position 3"), "{err}");
    }

    #[test]
    fn refuses_odd_fingers_and_too_many_dummies() {
        let err = Pair::new(Dev::Nfet01v8, 2000, 1000, 3, "AB").check().unwrap_err();
        assert!(matches!(err, Error::Param { ref param, .. } if param == "fingers"));
        assert!(pair("ABBA").with_dummies(MAX_DUMMIES).check().is_ok());
        assert!(pair("ABBA").with_dummies(MAX_DUMMIES + 1).check().is_err());
    }

    #[test]
    fn refuses_bad_cell_names() {
        for bad in ["", "1pair", "pair-n", "pair n"] {
            assert!(pair("ABBA").draw(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn length_limits_reach_the_pair() {
        let short = Pair::new(Dev::Nfet01v8, 2000, 295, 4, "ABBA").check().unwrap_err().to_string();
        assert!(short.contains("0.295"), "{short}");
        assert!(Pair::new(Dev::Nfet01v8, 2000, 300, 4, "ABBA").check().is_ok());
        assert!(Pair::new(Dev::Pfet01v8Lvt, 2000, 345, 4, "ABBA").check().is_err());
        assert!(Pair::new(Dev::Pfet01v8Lvt, 2000, 350, 4, "ABBA").check().is_ok());
    }

    #[test]
    fn two_rows_swap_the_letters() {
        let drawn = Pair::new(Dev::Nfet01v8, um(2.0), um(1.0), 8, "ABBA").with_rows(2).draw("pair_n2").unwrap();
        let rows = drawn.intent["groups"][0]["rows"].as_array().unwrap().clone();
        assert_eq!(rows.len(), 2);
        let letters = |row: &serde_json::Value| -> String {
            row.as_array()
                .unwrap()
                .iter()
                .map(|v| v.as_str().unwrap())
                .filter(|d| *d != "dummy")
                .step_by(2)
                .collect()
        };
        assert_eq!(letters(&rows[0]), "ABBA");
        assert_eq!(letters(&rows[1]), "BAAB");
        assert_eq!(drawn.netlist.instances.len(), 20);
        let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
        assert_eq!((count("XA"), count("XB"), count("XDUM")), (8, 8, 4));
        assert!(drawn.netlist.instances.iter().any(|i| i.name == "XA8"));
        let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, PORTS);
    }

    #[test]
    fn two_rows_refusals() {
        let two = |fingers, pattern: &str, rows| Pair::new(Dev::Nfet01v8, 2000, 1000, fingers, pattern).with_rows(rows);
        assert!(two(8, "ABBA", 2).check().is_ok());
        assert!(two(8, "ABBAABBA", 2).check().is_err());
        assert!(two(6, "ABA", 2).check().is_err());
        assert!(two(4, "ABBA", 3).check().is_err());
        assert!(two(4, "ABBA", 0).check().is_err());
    }

    #[test]
    fn one_to_four_with_sources_apart() {
        let core = Pair::new(Dev::Nfet01v8, um(2.0), um(4.0), 4, "BBBBAABBBB").with_fingers_b(16).with_split_source();
        let drawn = core.draw("core").unwrap();
        assert_eq!(drawn.netlist.ports, SPLIT_PORTS);
        let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
        assert_eq!((count("XA"), count("XB")), (4, 16));
        for instance in &drawn.netlist.instances {
            if instance.name.starts_with("XA") {
                assert_eq!(instance.nets, ["DA", "GA", "SA", "B"]);
            } else if instance.name.starts_with("XB") {
                assert_eq!(instance.nets, ["DB", "GB", "SB", "B"]);
            }
        }
        // two breaks, each with a dummy on both sides, and one dummy at each end
        assert_eq!(count("XDUM"), 6);
        assert!(Pair::new(Dev::Nfet01v8, 2000, 4000, 4, "BBBBABBBB").with_fingers_b(16).check().is_err());
        assert!(Pair::new(Dev::Nfet01v8, 2000, 4000, 4, "BBBBAABBBB").with_fingers_b(16).with_rows(2).check().is_err());
    }

    #[test]
    fn one_to_four_over_two_rows() {
        let core = Pair::new(Dev::Nfet01v8, um(2.0), um(4.0), 4, "BBABB").with_fingers_b(16).with_split_source().with_rows(2);
        let drawn = core.draw("core2").unwrap();
        let rows = drawn.intent["groups"][0]["rows"].as_array().unwrap().clone();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0], rows[1]);
        let count = |prefix: &str| drawn.netlist.instances.iter().filter(|i| i.name.starts_with(prefix)).count();
        assert_eq!((count("XA"), count("XB")), (4, 16));
        assert!(drawn.netlist.notes[0].contains("on each row"), "{}", drawn.netlist.notes[0]);
        // A's 6 fingers do not split into two rows of whole units, nor B's 14
        let err = Pair::new(Dev::Nfet01v8, 2000, 4000, 6, "BBABB").with_fingers_b(16).with_rows(2).check().unwrap_err();
        assert!(err.to_string().contains("multiple of 4"), "{err}");
        assert!(Pair::new(Dev::Nfet01v8, 2000, 4000, 4, "BBABB").with_fingers_b(14).with_rows(2).check().is_err());
    }

    #[test]
    fn sixty_four_fingers() {
        let pattern = "AB".repeat(32);
        let drawn = Pair::new(Dev::Pfet01v8, 1000, 500, 64, &pattern).draw("big").unwrap();
        assert_eq!(drawn.netlist.instances.len(), 130);
    }
}
