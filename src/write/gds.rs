use crate::error::Error;
use crate::geom::{Cell, Rect};
use crate::tech::sky130::{pin_layers, BOUNDARY};
use crate::tech::Layer;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

/// A fixed date, so the same cell always gives the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime {
        year: 2026,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: date.clone(),
        accessed: date,
    }
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let xy = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ]
    .iter()
    .map(|(x, y)| GdsPoint::new(*x as i32, *y as i32))
    .collect();
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.gds,
        datatype: layer.purpose,
        xy,
        ..Default::default()
    })
}

/// The cell as a one-structure GDS library, 1 nm a database unit.
pub fn library(cell: &Cell) -> Result<GdsLibrary, Error> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer, &shape.rect));
    }
    for port in &cell.ports {
        let (pin, label) = pin_layers(port.layer)
            .ok_or_else(|| Error::Io(format!("port {} is on {}, which has no pin purpose", port.name, port.layer.name)))?;
        structure.elems.push(boundary(pin, &port.rect));
        let (x, y) = port.rect.center();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: port.name.clone(),
            layer: label.gds,
            texttype: label.purpose,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    if let Some(bbox) = cell.bbox() {
        structure.elems.push(boundary(BOUNDARY, &bbox));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    Ok(lib)
}

pub fn write(cell: &Cell, path: &std::path::Path) -> Result<(), Error> {
    let lib = library(cell)?;
    lib.save(path).map_err(|err| Error::Io(format!("{}: {err:?}", path.display())))
}
