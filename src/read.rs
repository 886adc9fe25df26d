//! Reading a drawn cell back from its folder: GDS, LEF, SPICE and intent.

use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::netlist::{Instance, Subckt};
use crate::prim::Drawn;
use crate::tech::sky130::{drawing_layer, label_owner, pin_owner, BOUNDARY};
use crate::tech::Layer;
use gds21::{GdsElement, GdsLibrary};
use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

/// Reads the four views that `write_views` wrote into `folder`, for the option `param`. Anything
/// missing, empty or not as we write it is refused as a parameter error.
pub fn read_views(param: &str, folder: &Path) -> Result<Drawn, Error> {
    let shown = folder.display().to_string();
    let refuse = |rule: String| Error::param(param, &shown, rule);
    if !folder.is_dir() {
        return Err(refuse("no such folder".into()));
    }
    let name = folder
        .file_name()
        .map(|n| n.to_string_lossy().to_string())
        .ok_or_else(|| refuse("the folder has no name".into()))?;
    let [gds_name, lef_name, spice_name, intent_name] = crate::write::view_names(&name);
    let text_of = |file: &str| -> Result<Vec<u8>, Error> {
        let bytes = fs::read(folder.join(file)).map_err(|_| refuse(format!("{file} is missing")))?;
        if bytes.is_empty() {
            return Err(refuse(format!("{file} is empty")));
        }
        Ok(bytes)
    };

    let cell = read_gds(&name, &text_of(&gds_name)?).map_err(|why| refuse(format!("{gds_name}: {why}")))?;
    text_of(&lef_name)?;
    let pins = read_lef_pins(&name, &folder.join(&lef_name)).map_err(|why| refuse(format!("{lef_name}: {why}")))?;
    let netlist =
        read_subckt(&name, &text_of(&spice_name)?).map_err(|why| refuse(format!("{spice_name}: {why}")))?;
    let intent: serde_json::Value = serde_json::from_slice(&text_of(&intent_name)?)
        .map_err(|err| refuse(format!("{intent_name}: {err}")))?;
    if intent.get("cell").and_then(|c| c.as_str()) != Some(name.as_str()) {
        return Err(refuse(format!("{intent_name} does not name the cell {name}")));
    }

    // the three views must agree on the ports
    let gds_ports: BTreeSet<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    let lef_ports: BTreeSet<&str> = pins.iter().map(String::as_str).collect();
    let spice_ports: BTreeSet<&str> = netlist.ports.iter().map(String::as_str).collect();
    if gds_ports != lef_ports || gds_ports != spice_ports {
        return Err(refuse(format!(
            "the views disagree on the ports: GDS {gds_ports:?}, LEF {lef_ports:?}, SPICE {spice_ports:?}"
        )));
    }
    Ok(Drawn { cell, netlist, intent })
}

fn rectangle(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let xs: BTreeSet<i32> = points.iter().map(|p| p.x).collect();
    let ys: BTreeSet<i32> = points.iter().map(|p| p.y).collect();
    let closed = points.first() == points.last();
    if points.len() != 5 || !closed || xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    // every edge must run along an axis
    let axis = points.windows(2).all(|w| (w[0].x == w[1].x) != (w[0].y == w[1].y));
    if !axis {
        return None;
    }
    let (x0, x1) = (*xs.first()?, *xs.last()?);
    let (y0, y1) = (*ys.first()?, *ys.last()?);
    Some(Rect::new(x0 as i64, y0 as i64, x1 as i64, y1 as i64))
}

/// The one structure `name` of a GDS as we write it: rectangles, pins and their labels.
pub fn read_gds(name: &str, bytes: &[u8]) -> Result<Cell, String> {
    let lib = GdsLibrary::from_bytes(bytes).map_err(|err| format!("not a readable GDS ({err:?})"))?;
    let units = &lib.units;
    if (units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(format!("database unit {} m, not 1 nm", units.db_unit()));
    }
    let structure = lib
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| format!("no structure named {name}"))?;

    let mut cell = Cell::new(name);
    let mut pins: Vec<(Layer, Rect)> = Vec::new();
    let mut labels: Vec<(Layer, String, i64, i64)> = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle(&b.xy).ok_or_else(|| format!("a shape on {}/{} is not a rectangle", b.layer, b.datatype))?;
                if b.layer == BOUNDARY.gds && b.datatype == BOUNDARY.purpose {
                    continue;
                }
                if let Some(layer) = drawing_layer(b.layer, b.datatype) {
                    cell.add(layer, rect, None);
                } else if let Some(layer) = pin_owner(b.layer, b.datatype) {
                    pins.push((layer, rect));
                } else {
                    return Err(format!("layer {}/{} is not one we draw", b.layer, b.datatype));
                }
            }
            GdsElement::GdsTextElem(t) => {
                let layer = label_owner(t.layer, t.texttype)
                    .ok_or_else(|| format!("label {} on {}/{} is not on a label layer", t.string, t.layer, t.texttype))?;
                labels.push((layer, t.string.clone(), t.xy.x as i64, t.xy.y as i64));
            }
            other => return Err(format!("holds an element we never write ({})", element_kind(other))),
        }
    }
    if cell.shapes.is_empty() {
        return Err("the structure has no shapes".into());
    }

    // a port is a pin shape with a label inside it
    for (layer, rect) in &pins {
        let inside: Vec<&String> = labels
            .iter()
            .filter(|(l, _, x, y)| l == layer && rect.x0 <= *x && *x <= rect.x1 && rect.y0 <= *y && *y <= rect.y1)
            .map(|(_, text, _, _)| text)
            .collect();
        match inside.as_slice() {
            [text] => cell.add_port(text, *layer, *rect),
            [] => return Err(format!("a pin on {} at ({}, {}) has no label", layer.name, rect.x0, rect.y0)),
            _ => return Err(format!("a pin on {} at ({}, {}) has several labels", layer.name, rect.x0, rect.y0)),
        }
    }
    if cell.ports.len() != labels.len() {
        return Err("a label lies on no pin".into());
    }
    Ok(cell)
}

fn element_kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsPath(_) => "path",
        GdsElement::GdsStructRef(_) => "structure reference",
        GdsElement::GdsArrayRef(_) => "array reference",
        GdsElement::GdsNode(_) => "node",
        GdsElement::GdsBox(_) => "box",
        GdsElement::GdsBoundary(_) | GdsElement::GdsTextElem(_) => "shape",
    }
}

/// The pin names of the macro `name`.
pub fn read_lef_pins(name: &str, path: &Path) -> Result<Vec<String>, String> {
    let lib = lef21::LefLibrary::open(path).map_err(|err| format!("not a readable LEF ({err:?})"))?;
    let lef_macro = lib
        .macros
        .iter()
        .find(|m| m.name == name)
        .ok_or_else(|| format!("no macro named {name}"))?;
    Ok(lef_macro.pins.iter().map(|p| p.name.clone()).collect())
}

/// The subcircuit `name` as `spice::text` writes it: header notes, one instance a line.
pub fn read_subckt(name: &str, bytes: &[u8]) -> Result<Subckt, String> {
    let text = std::str::from_utf8(bytes).map_err(|_| "not text".to_string())?;

    // join continuation lines
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines.last_mut().ok_or("a continuation line opens the file")?;
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            lines.push(line.to_string());
        }
    }

    let mut subckt: Option<Subckt> = None;
    let mut notes = Vec::new();
    let mut ended = false;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lower = first.to_ascii_lowercase();
        match subckt.as_mut() {
            None if lower == ".subckt" => {
                if words.get(1) != Some(&name) {
                    return Err(format!("the subcircuit is not named {name}"));
                }
                let mut found = Subckt::new(name, &words[2..]);
                found.notes = std::mem::take(&mut notes);
                subckt = Some(found);
            }
            None if first.starts_with('*') => {
                let note = line.trim_start_matches('*').trim();
                if !note.is_empty() && note != format!("{name} (written by tonmir)") {
                    notes.push(note.to_string());
                }
            }
            None => return Err(format!("unexpected line before .subckt: {line}")),
            Some(_) if ended => return Err(format!("unexpected line after .ends: {line}")),
            Some(_) if lower == ".ends" => ended = true,
            Some(_) if first.starts_with('*') => {}
            Some(found) if lower.starts_with('x') => {
                let params: Vec<(String, String)> = words
                    .iter()
                    .filter_map(|w| w.split_once('='))
                    .map(|(k, v)| (k.to_string(), v.to_string()))
                    .collect();
                let plain: Vec<&str> = words.iter().copied().filter(|w| !w.contains('=')).collect();
                if plain.len() < 3 {
                    return Err(format!("instance {first} has no nets"));
                }
                found.instances.push(Instance {
                    name: first.to_string(),
                    nets: plain[1..plain.len() - 1].iter().map(|n| n.to_string()).collect(),
                    model: plain[plain.len() - 1].to_string(),
                    params,
                });
            }
            Some(_) => return Err(format!("unexpected line in the subcircuit: {line}")),
        }
    }
    match subckt {
        Some(found) if ended => Ok(found),
        Some(_) => Err(".ends is missing".into()),
        None => Err(format!("no .subckt {name}")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{um, Dev, Pair};

    fn pair() -> Drawn {
        Pair::new(Dev::Nfet01v8, um(2.0), um(1.0), 4, "ABBA").with_dummies(1).draw("pair_t").unwrap()
    }

    #[test]
    fn views_read_back_as_drawn() {
        let drawn = pair();
        let folder = std::env::temp_dir().join(format!("tonmir_read_{}", std::process::id())).join("pair_t");
        crate::write::write_views(&drawn, &folder).unwrap();
        let back = read_views("around", &folder).unwrap();
        assert_eq!(back.netlist.ports, drawn.netlist.ports);
        assert_eq!(back.netlist.instances, drawn.netlist.instances);
        assert_eq!(back.netlist.notes, drawn.netlist.notes);
        assert_eq!(back.cell.ports, drawn.cell.ports);
        assert_eq!(back.cell.shapes.len(), drawn.cell.shapes.len());
        for (a, b) in back.cell.shapes.iter().zip(&drawn.cell.shapes) {
            assert_eq!((a.layer, a.rect), (b.layer, b.rect));
        }
        assert_eq!(back.intent, drawn.intent);
        let _ = fs::remove_dir_all(folder.parent().unwrap());
    }

    #[test]
    fn garbled_views_are_refused() {
        assert!(read_gds("x", b"not a gds at all").is_err());
        let lef = std::env::temp_dir().join(format!("tonmir_read_{}.lef", std::process::id()));
        fs::write(&lef, "VERSION 5.8 ;\nMACRO y\nEND y\nEND LIBRARY\n").unwrap();
        assert!(read_lef_pins("x", &lef).is_err());
        fs::write(&lef, "MACRO x ( garbled\n").unwrap();
        assert!(read_lef_pins("x", &lef).is_err());
        let _ = fs::remove_file(&lef);
        assert!(read_subckt("x", b".subckt x A B\nXM1 A B sky130_fd_pr__nfet_01v8 W=1\n").is_err());
        assert!(read_subckt("x", b".subckt y A\n.ends\n").is_err());
        assert!(read_subckt("x", b"garbage\n.subckt x A\n.ends\n").is_err());
    }
}
