use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::tech::sky130::{LI, MET1, MET2, MET3, MET4};
use crate::units::Nm;
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape,
};

fn dec(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// A block abstract: every port a pin on its metal, all other routing metal an obstruction.
pub fn library(cell: &Cell) -> Result<LefLibrary, Error> {
    let flat = cell.flat();
    let cell = &flat;
    let bbox = cell.bbox().ok_or_else(|| Error::Io(format!("cell {} is empty", cell.name)))?;
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(dec(0), dec(0))),
        orient: None,
    });
    lef_macro.origin = Some(LefPoint::new(dec(-bbox.x0), dec(-bbox.y0)));
    lef_macro.size = Some((dec(bbox.width()), dec(bbox.height())));

    let mut names: Vec<&str> = Vec::new();
    for port in &cell.ports {
        if !names.contains(&port.name.as_str()) {
            names.push(&port.name);
        }
    }
    for name in names {
        let mut port = LefPort { class: None, layers: Vec::new() };
        for routing in [LI, MET1, MET2, MET3, MET4] {
            let rects: Vec<Rect> = cell
                .ports
                .iter()
                .filter(|p| p.name == name && p.layer == routing)
                .map(|p| p.rect)
                .collect();
            if !rects.is_empty() {
                port.layers.push(layer(routing.name, &rects));
            }
        }
        let mut pin = LefPin::default();
        pin.name = name.to_string();
        pin.direction = Some(LefPinDirection::Inout);
        pin.ports = vec![port];
        lef_macro.pins.push(pin);
    }

    for routing in [LI, MET1, MET2, MET3, MET4] {
        let rects: Vec<Rect> = cell
            .on(routing)
            .map(|s| s.rect)
            .filter(|r| !cell.ports.iter().any(|p| p.layer == routing && p.rect == *r))
            .collect();
        if !rects.is_empty() {
            lef_macro.obs.push(layer(routing.name, &rects));
        }
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(lef_macro);
    Ok(lib)
}

/// The LEF text of a cell, as OpenROAD's and Magic's readers take it.
pub fn text(cell: &Cell) -> Result<String, Error> {
    let lib = library(cell)?;
    let written = lib.to_string().map_err(|err| Error::Io(format!("LEF of {}: {err:?}", cell.name)))?;
    Ok(drop_macro_semicolon(&written))
}

// lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which LEF does not allow there.
fn drop_macro_semicolon(written: &str) -> String {
    let mut out = String::with_capacity(written.len());
    for line in written.lines() {
        let trimmed = line.trim_end();
        match trimmed.strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(';')) {
            Some(name) => out.push_str(&format!("MACRO {}", name.trim_end())),
            None => out.push_str(trimmed),
        }
        out.push('\n');
    }
    out
}

pub fn write(cell: &Cell, path: &std::path::Path) -> Result<(), Error> {
    std::fs::write(path, text(cell)?).map_err(|err| Error::Io(format!("{}: {err}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn macro_line_has_no_semicolon() {
        let written = "VERSION 5.8 ; \nMACRO pair_n ; \n    CLASS BLOCK  ;\nEND pair_n \nEND LIBRARY \n";
        let text = drop_macro_semicolon(written);
        assert_eq!(text, "VERSION 5.8 ;\nMACRO pair_n\n    CLASS BLOCK  ;\nEND pair_n\nEND LIBRARY\n");
    }

    #[test]
    fn other_lines_keep_their_semicolons() {
        let written = "    PIN S \n        DIRECTION INOUT ; \n    FOREIGN pair_n 0 0 ;\n";
        let text = drop_macro_semicolon(written);
        assert!(text.contains("DIRECTION INOUT ;\n") && text.contains("FOREIGN pair_n 0 0 ;\n"), "{text}");
    }
}
