pub mod cap;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod res;
pub mod ring;
pub mod tap;
pub mod transistor;

use crate::geom::Cell;
use crate::netlist::Subckt;

/// A drawn cell with its netlist and intent, ready to be written.
#[derive(Debug, Clone)]
pub struct Drawn {
    pub cell: Cell,
    pub netlist: Subckt,
    pub intent: serde_json::Value,
}

/// Checks a cell name: it becomes the GDS structure, the LEF macro and the subcircuit.
pub fn check_cell_name(name: &str) -> Result<(), crate::error::Error> {
    let mut chars = name.chars();
    let ok = matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if ok {
        Ok(())
    } else {
        Err(crate::error::Error::param(
            "out",
            name,
            "the cell name (last part of --out) must be letters, digits and underscores, not starting with a digit",
        ))
    }
}
