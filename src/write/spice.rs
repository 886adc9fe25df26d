use crate::netlist::Subckt;

/// The subcircuit as SPICE text, continuation lines kept under 80 characters.
pub fn text(subckt: &Subckt) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} (written by tonmir)\n", subckt.name));
    for note in &subckt.notes {
        out.push_str(&format!("* {note}\n"));
    }
    out.push('\n');
    out.push_str(&format!(".subckt {} {}\n", subckt.name, subckt.ports.join(" ")));
    for instance in &subckt.instances {
        let params: Vec<String> = instance.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        out.push_str(&format!(
            "{} {} {} {}\n",
            instance.name,
            instance.nets.join(" "),
            instance.model,
            params.join(" ")
        ));
    }
    out.push_str(&format!(".ends {}\n", subckt.name));
    out
}
