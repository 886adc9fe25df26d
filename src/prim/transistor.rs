//! One transistor on a MOS row, as parallel fingers or as chains of fingers in series.

use super::mos::{Finger, MosRow};
use super::pair::MAX_DUMMIES;
use super::{check_cell_name, Drawn};
use crate::device::{Dev, MAX_FINGERS};
use crate::error::Error;
use crate::netlist::Subckt;
use crate::route::{draw_rows, stack};
use crate::units::{fmt_um, to_um, Nm};
use serde_json::json;

pub const PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// Longest chain of fingers in series.
pub const MAX_SERIES: usize = 16;

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub dev: Dev,
    pub w: Nm,
    pub l: Nm,
    /// Parallel fingers, or parallel chains where `series` is more than one.
    pub fingers: usize,
    /// Fingers in series from S to D in each chain, for a long device.
    pub series: usize,
    pub dummies: usize,
    /// Stacked rows that the fingers, or the links of the chains, are split over.
    pub rows: usize,
}

impl Transistor {
    pub fn new(dev: Dev, w: Nm, l: Nm, fingers: usize) -> Self {
        Transistor { dev, w, l, fingers, series: 1, dummies: 1, rows: 1 }
    }

    pub fn with_series(mut self, series: usize) -> Self {
        self.series = series;
        self
    }

    pub fn with_dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
        self
    }

    /// Splits the fingers over `rows` stacked rows. A chain runs on from the end of one row to the
    /// start of the next through its inner net, which the channel joins.
    pub fn with_rows(mut self, rows: usize) -> Self {
        self.rows = rows;
        self
    }

    pub fn check(&self) -> Result<(), Error> {
        self.dev.check_mos(self.w, self.l)?;
        if self.fingers == 0 || self.fingers > MAX_FINGERS {
            return Err(Error::param("fingers", self.fingers, format!("from 1 to {MAX_FINGERS} fingers")));
        }
        if self.series == 0 || self.series > MAX_SERIES {
            return Err(Error::param("series", self.series, format!("from 1 to {MAX_SERIES} fingers in series")));
        }
        if self.dummies > MAX_DUMMIES {
            return Err(Error::param(
                "dummies",
                self.dummies,
                format!("from 0 to {MAX_DUMMIES} dummies at each row end"),
            ));
        }
        let links = self.fingers * self.series;
        if self.rows == 0 || self.rows > links {
            return Err(Error::param(
                "rows",
                self.rows,
                format!("from 1 to {links} rows, so that no row of the {links} fingers is left empty"),
            ));
        }
        Ok(())
    }

    /// Chains side by side, every other one reversed, so that neighbours share their S or D strip,
    /// cut into rows of near equal length (the first rows take one more where it does not divide).
    fn rows(&self) -> Vec<Vec<Finger>> {
        let mut row = Vec::new();
        for chain in 0..self.fingers {
            let mut nets: Vec<String> = vec!["S".into()];
            nets.extend((1..self.series).map(|k| format!("c{}_{k}", chain + 1)));
            nets.push("D".into());
            let mut links: Vec<Finger> = nets
                .windows(2)
                .map(|pair| Finger::new("M", "G", &pair[0], &pair[1]))
                .collect();
            if chain % 2 == 1 {
                links.reverse();
                for finger in &mut links {
                    std::mem::swap(&mut finger.left, &mut finger.right);
                    finger.drain_on_left = !finger.drain_on_left;
                }
            }
            row.extend(links);
        }

        let links = row.len();
        let mut rows = Vec::new();
        let mut rest = row.into_iter();
        for index in 0..self.rows {
            let length = links / self.rows + usize::from(index < links % self.rows);
            let part: Vec<Finger> = rest.by_ref().take(length).collect();
            let first = part.first().map(|f| f.left.clone()).unwrap_or_default();
            let last = part.last().map(|f| f.right.clone()).unwrap_or_default();
            let mut fingers: Vec<Finger> = (0..self.dummies).map(|_| Finger::dummy("B", &first)).collect();
            fingers.extend(part);
            fingers.extend((0..self.dummies).map(|_| Finger::dummy("B", &last)));
            rows.push(fingers);
        }
        rows
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let rows: Vec<MosRow> = self.rows().into_iter().map(|fingers| MosRow::new(self.dev, self.w, self.l, "B", fingers)).collect();
        let (mut cell, devices) = if self.rows == 1 {
            let drawn = rows[0].draw(name)?;
            (drawn.cell, drawn.devices)
        } else {
            let labelled = rows.iter().enumerate().map(|(index, row)| (format!("row{}", index + 1), row));
            let (drawn_rows, devices) = draw_rows(name, labelled)?;
            (stack(name, drawn_rows, &PORTS)?.0, devices)
        };
        cell.to_origin();
        let mut netlist = Subckt::new(name, &PORTS);
        let shape = if self.series > 1 {
            format!("{} chains of {} fingers in series", self.fingers, self.series)
        } else {
            format!("{} fingers", self.fingers)
        };
        netlist.notes.push(format!(
            "{}, W = {} um, L = {} um a finger, {shape}, {} dummies at each end",
            self.dev,
            fmt_um(self.w),
            fmt_um(self.l),
            self.dummies
        ));
        if self.rows > 1 {
            netlist.notes.push(format!("Fingers split over {} stacked rows, bottom first", self.rows));
        }
        netlist.instances = devices;
        let orders: Vec<Vec<String>> = rows
            .iter()
            .map(|row| row.fingers.iter().map(|f| f.device.clone().unwrap_or_else(|| "dummy".into())).collect())
            .collect();
        let intent = json!({
            "cell": name,
            "kind": "transistor",
            "device": self.dev.name(),
            "w_um": to_um(self.w),
            "l_um": to_um(self.l),
            "bulk": "B",
            "groups": [{
                "name": "transistor",
                "devices": [{"name": "M", "drain": "D", "gate": "G", "source": "S", "fingers": self.fingers * self.series, "series": self.series}],
                "rows": orders,
                "dummies": self.dummies,
            }],
        });
        Ok(Drawn { cell, netlist, intent })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::um;

    #[test]
    fn parallel_fingers_share_strips() {
        let drawn = Transistor::new(Dev::Nfet01v8, um(2.0), um(1.0), 3).draw("m").unwrap();
        let nets: Vec<Vec<String>> = drawn.netlist.instances.iter().filter(|i| i.name.starts_with("XM")).map(|i| i.nets.clone()).collect();
        assert_eq!(nets.len(), 3);
        assert!(nets.iter().all(|n| n == &["D", "G", "S", "B"]));
        let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
        for port in PORTS {
            assert!(ports.contains(&port), "{port}");
        }
    }

    #[test]
    fn series_chain_runs_from_s_to_d() {
        let drawn = Transistor::new(Dev::Pfet01v8, 420, um(20.0), 1).with_series(5).draw("long").unwrap();
        let devices: Vec<Vec<String>> = drawn.netlist.instances.iter().filter(|i| i.name.starts_with("XM")).map(|i| i.nets.clone()).collect();
        assert_eq!(devices.len(), 5);
        assert_eq!(devices[0], ["c1_1", "G", "S", "B"]);
        assert_eq!(devices[4], ["D", "G", "c1_4", "B"]);
        let two = Transistor::new(Dev::Nfet01v8, 420, um(1.0), 2).with_series(2).draw("two").unwrap();
        assert_eq!(two.netlist.instances.iter().filter(|i| i.name.starts_with("XM")).count(), 4);
    }

    fn rows_of(drawn: &Drawn) -> Vec<Vec<String>> {
        drawn.intent["groups"][0]["rows"]
            .as_array()
            .unwrap()
            .iter()
            .map(|row| row.as_array().unwrap().iter().map(|v| v.as_str().unwrap().to_string()).collect())
            .collect()
    }

    fn msu1() -> Transistor {
        Transistor::new(Dev::Pfet01v8, 420, um(20.0), 1).with_series(5)
    }

    #[test]
    fn long_chain_one_link_a_row() {
        let flat = msu1().draw("msu1").unwrap();
        let drawn = msu1().with_rows(5).draw("msu1").unwrap();
        let rows = rows_of(&drawn);
        assert_eq!(rows.len(), 5);
        for row in &rows {
            assert_eq!(row, &["dummy", "M", "dummy"]);
        }
        let devices: Vec<(String, Vec<String>)> = drawn
            .netlist
            .instances
            .iter()
            .filter(|i| i.name.starts_with("XM"))
            .map(|i| (i.name.clone(), i.nets.clone()))
            .collect();
        assert_eq!(devices.len(), 5);
        assert_eq!(devices[0], ("XM1".to_string(), vec!["c1_1".into(), "G".into(), "S".into(), "B".into()]));
        assert_eq!(devices[2].1, ["c1_3", "G", "c1_2", "B"]);
        assert_eq!(devices[4], ("XM5".to_string(), vec!["D".into(), "G".into(), "c1_4".into(), "B".into()]));
        let dummies: Vec<&crate::netlist::Instance> =
            drawn.netlist.instances.iter().filter(|i| i.name.starts_with("XDUM")).collect();
        assert_eq!(dummies.len(), 10);
        assert_eq!(dummies[2].nets, ["c1_1", "B", "c1_1", "B"]);
        let ports: Vec<&str> = drawn.cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, PORTS);
        let (width, flat_width) = (drawn.cell.bbox().unwrap().width(), flat.cell.bbox().unwrap().width());
        assert!(width < flat_width / 2, "{width} against {flat_width}");
    }

    #[test]
    fn uneven_split_gives_the_first_rows_one_more() {
        let drawn = Transistor::new(Dev::Nfet01v8, um(1.0), um(2.0), 3).with_series(3).with_rows(4).draw("t").unwrap();
        let rows = rows_of(&drawn);
        let counts: Vec<usize> = rows.iter().map(|row| row.iter().filter(|d| *d == "M").count()).collect();
        assert_eq!(counts, [3, 2, 2, 2]);
        for row in &rows {
            assert_eq!((row[0].as_str(), row[row.len() - 1].as_str()), ("dummy", "dummy"));
        }
        let parallel = Transistor::new(Dev::Nfet01v8, um(2.0), um(1.0), 4).with_dummies(2).with_rows(2).draw("p").unwrap();
        for row in rows_of(&parallel) {
            assert_eq!(row, ["dummy", "dummy", "M", "M", "dummy", "dummy"]);
        }
        let nets: Vec<&Vec<String>> = parallel.netlist.instances.iter().filter(|i| i.name.starts_with("XM")).map(|i| &i.nets).collect();
        assert_eq!(nets.len(), 4);
        assert!(nets.iter().all(|n| *n == &["D", "G", "S", "B"]));
        assert_eq!(drawn.intent["groups"][0]["devices"][0]["fingers"], 9);
    }

    #[test]
    fn one_row_by_default() {
        assert_eq!(msu1().rows, 1);
        let plain = msu1().draw("msu1").unwrap();
        let one = msu1().with_rows(1).draw("msu1").unwrap();
        assert_eq!(plain.cell, one.cell);
        assert_eq!(plain.netlist, one.netlist);
        assert_eq!(plain.intent, one.intent);
        assert_eq!(rows_of(&plain), [["dummy", "M", "M", "M", "M", "M", "dummy"]]);
    }

    #[test]
    fn refusals() {
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 0).check().is_err());
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 1).with_series(MAX_SERIES + 1).check().is_err());
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 1).with_dummies(MAX_DUMMIES + 1).check().is_err());
        assert!(Transistor::new(Dev::ResXhighPo, 2000, 1000, 1).check().is_err());
        let rows = |err: Error| matches!(err, Error::Param { ref param, .. } if param == "rows");
        assert!(rows(msu1().with_rows(0).check().unwrap_err()));
        assert!(rows(msu1().with_rows(6).check().unwrap_err()));
        assert!(rows(Transistor::new(Dev::Nfet01v8, 2000, 1000, 2).with_rows(3).draw("t").unwrap_err()));
        assert!(msu1().with_rows(2).draw("t").is_ok());
    }
}
