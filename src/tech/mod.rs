pub mod sky130;

/// A drawn layer: its GDS layer and purpose, and its LEF name where routing uses it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub purpose: i16,
}

impl Layer {
    pub const fn new(name: &'static str, gds: i16, purpose: i16) -> Self {
        Layer { name, gds, purpose }
    }
}
