//! Subcircuits as TONMIR writes them: one kit device per finger, never m= on our own cells.

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub notes: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            ..Default::default()
        }
    }
}
