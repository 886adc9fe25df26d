//! One transistor on a MOS row, as parallel fingers or as chains of fingers in series.

use super::mos::{Finger, MosRow};
use super::pair::MAX_DUMMIES;
use super::{check_cell_name, Drawn};
use crate::device::{Dev, MAX_FINGERS};
use crate::error::Error;
use crate::netlist::Subckt;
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
}

impl Transistor {
    pub fn new(dev: Dev, w: Nm, l: Nm, fingers: usize) -> Self {
        Transistor { dev, w, l, fingers, series: 1, dummies: 1 }
    }

    pub fn with_series(mut self, series: usize) -> Self {
        self.series = series;
        self
    }

    pub fn with_dummies(mut self, dummies: usize) -> Self {
        self.dummies = dummies;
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
        Ok(())
    }

    /// Chains side by side, every other one reversed, so that neighbours share their S or D strip.
    fn fingers(&self) -> Vec<Finger> {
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
        let first = row.first().map(|f| f.left.clone()).unwrap_or_default();
        let last = row.last().map(|f| f.right.clone()).unwrap_or_default();
        let mut fingers: Vec<Finger> = (0..self.dummies).map(|_| Finger::dummy("B", &first)).collect();
        fingers.extend(row);
        fingers.extend((0..self.dummies).map(|_| Finger::dummy("B", &last)));
        fingers
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let row = MosRow::new(self.dev, self.w, self.l, "B", self.fingers());
        let mut drawn = row.draw(name)?;
        drawn.cell.to_origin();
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
        netlist.instances = drawn.devices.clone();
        let order: Vec<String> = row.fingers.iter().map(|f| f.device.clone().unwrap_or_else(|| "dummy".into())).collect();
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
                "rows": [order],
                "dummies": self.dummies,
            }],
        });
        Ok(Drawn { cell: drawn.cell, netlist, intent })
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

    #[test]
    fn refusals() {
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 0).check().is_err());
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 1).with_series(MAX_SERIES + 1).check().is_err());
        assert!(Transistor::new(Dev::Nfet01v8, 2000, 1000, 1).with_dummies(MAX_DUMMIES + 1).check().is_err());
        assert!(Transistor::new(Dev::ResXhighPo, 2000, 1000, 1).check().is_err());
    }
}
