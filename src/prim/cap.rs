//! cap_mim_m3_1 arrays: a grid of equal square units on one met3 bottom plate under one met4 top plate.

use super::{check_cell_name, Drawn};
use crate::device::Dev;
use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::netlist::{Instance, Subckt};
use crate::tech::sky130::*;
use crate::units::{fmt_um, to_um, Nm};
use serde_json::json;

/// Unit sides that the kit's own generator allows.
pub const MIN_UNIT: Nm = 2_000;
pub const MAX_UNIT: Nm = 30_000;
pub const DEFAULT_UNIT: Nm = 11_000;
pub const MAX_UNITS: usize = 64;

pub const PORTS: [&str; 2] = ["top", "bot"];

/// via3 inset from the capm edge, past capm.4.
const VIA3_INSET: Nm = 200;
/// Bottom-plate strip left of the array, clear of the top plate, that carries the bot port.
const BOT_STRIP: Nm = 1_000;

#[derive(Debug, Clone, PartialEq)]
pub struct CapArray {
    pub dev: Dev,
    pub units: usize,
    /// Side of one square unit.
    pub unit: Nm,
}

impl CapArray {
    pub fn new(dev: Dev, units: usize) -> Self {
        CapArray { dev, units, unit: DEFAULT_UNIT }
    }

    pub fn with_unit(mut self, unit: Nm) -> Self {
        self.unit = unit;
        self
    }

    pub fn check(&self) -> Result<(), Error> {
        if self.dev != Dev::CapMimM3_1 {
            return Err(Error::param("dev", self.dev.name(), "a MIM array needs cap_mim_m3_1"));
        }
        if self.units == 0 || self.units > MAX_UNITS {
            return Err(Error::param("units", self.units, format!("from 1 to {MAX_UNITS} units")));
        }
        if !(MIN_UNIT..=MAX_UNIT).contains(&self.unit) {
            return Err(Error::param(
                "unit",
                fmt_um(self.unit),
                format!("a unit side must be {} to {} um", fmt_um(MIN_UNIT), fmt_um(MAX_UNIT)),
            ));
        }
        Ok(())
    }

    /// Columns and rows of the grid, as near square as the count allows.
    pub fn grid(&self) -> (usize, usize) {
        let columns = (1..=self.units).find(|c| c * c >= self.units).unwrap_or(1);
        (columns, self.units.div_ceil(columns))
    }

    pub fn draw(&self, name: &str) -> Result<Drawn, Error> {
        check_cell_name(name)?;
        self.check()?;
        let unit = self.unit;
        let (columns, rows) = self.grid();
        let pitch = unit + CAPM_2A_SPACE;
        let mut cell = Cell::new(name);

        // units, each with its via3 array up to the top plate
        let (vias, via_offset) = fit_cuts(unit, VIA3_1_SIZE, VIA3_2_SPACE, VIA3_INSET);
        assert!(vias > 0);
        let mut capm_extent: Option<Rect> = None;
        for index in 0..self.units {
            let (column, row) = (index % columns, index / columns);
            let x = column as Nm * pitch;
            let y = row as Nm * pitch;
            let capm = Rect::new(x, y, x + unit, y + unit);
            cell.add(CAPM, capm, None);
            capm_extent = Some(capm_extent.map_or(capm, |e| e.union(&capm)));
            for i in 0..vias {
                for j in 0..vias {
                    let vx = x + via_offset + i as Nm * (VIA3_1_SIZE + VIA3_2_SPACE);
                    let vy = y + via_offset + j as Nm * (VIA3_1_SIZE + VIA3_2_SPACE);
                    cell.add(VIA3, Rect::new(vx, vy, vx + VIA3_1_SIZE, vy + VIA3_1_SIZE), Some("top"));
                }
            }
        }
        let extent = capm_extent.expect("one unit at least");

        // plates
        let top = extent.grow(-(via_offset - MET4_3_ENCLOSURE));
        cell.add(MET4, top, Some("top"));
        cell.add_port("top", MET4, top);
        let plate = extent.grow(CAPM_3_MET3_ENCLOSURE);
        let bottom = Rect::new(plate.x0 - BOT_STRIP, plate.y0, plate.x1, plate.y1);
        cell.add(MET3, bottom, Some("bot"));
        let strip = Rect::new(bottom.x0, bottom.y0, plate.x0, bottom.y1);
        cell.add_port("bot", MET3, strip);
        cell.to_origin();

        let mut netlist = Subckt::new(name, &PORTS);
        netlist.notes.push(format!(
            "cap_mim_m3_1 array, {} units of {} by {} um in {columns} columns and {rows} rows",
            self.units,
            fmt_um(unit),
            fmt_um(unit)
        ));
        netlist.notes.push("top is the met4 plate, bot the met3 bottom plate.".into());
        for index in 0..self.units {
            netlist.instances.push(Instance {
                name: format!("XC{}", index + 1),
                nets: vec!["top".into(), "bot".into()],
                model: self.dev.model(),
                params: vec![("W".into(), fmt_um(unit)), ("L".into(), fmt_um(unit))],
            });
        }
        let intent = json!({
            "cell": name,
            "kind": "cap",
            "device": self.dev.name(),
            "unit_um": to_um(unit),
            "units": self.units,
            "columns": columns,
            "rows": rows,
        });
        Ok(Drawn { cell, netlist, intent })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_is_near_square() {
        for (units, grid) in [(1, (1, 1)), (4, (2, 2)), (5, (3, 2)), (6, (3, 2)), (9, (3, 3)), (10, (4, 3))] {
            assert_eq!(CapArray::new(Dev::CapMimM3_1, units).grid(), grid, "{units}");
        }
    }

    #[test]
    fn four_units() {
        let drawn = CapArray::new(Dev::CapMimM3_1, 4).draw("cdec").unwrap();
        assert_eq!(drawn.netlist.ports, PORTS);
        assert_eq!(drawn.netlist.instances.len(), 4);
        assert_eq!(drawn.cell.on(CAPM).count(), 4);
        let top = drawn.cell.on(MET4).next().unwrap().rect;
        for via in drawn.cell.on(VIA3) {
            assert!(via.rect.x0 - top.x0 >= MET4_3_ENCLOSURE && top.y1 - via.rect.y1 >= MET4_3_ENCLOSURE);
        }
        let bottom = drawn.cell.on(MET3).next().unwrap().rect;
        for capm in drawn.cell.on(CAPM) {
            assert!(capm.rect.x0 - bottom.x0 >= CAPM_3_MET3_ENCLOSURE && bottom.y1 - capm.rect.y1 >= CAPM_3_MET3_ENCLOSURE);
        }
    }

    #[test]
    fn refusals() {
        assert!(CapArray::new(Dev::CapMimM3_1, 0).check().is_err());
        assert!(CapArray::new(Dev::CapMimM3_1, MAX_UNITS + 1).check().is_err());
        assert!(CapArray::new(Dev::CapMimM3_1, 4).with_unit(MIN_UNIT - 5).check().is_err());
        assert!(CapArray::new(Dev::CapMimM3_1, 4).with_unit(MIN_UNIT).check().is_ok());
        assert!(CapArray::new(Dev::CapMimM3_1, 4).with_unit(MAX_UNIT + 5).check().is_err());
        assert!(CapArray::new(Dev::ResXhighPo, 4).check().is_err());
    }
}
