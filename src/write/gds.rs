use crate::error::Error;
use crate::geom::{Cell, Placement, Rect};
use crate::tech::sky130::{pin_layers, BOUNDARY};
use crate::tech::Layer;
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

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

fn label(text: &str, layer: Layer, rect: &Rect) -> GdsElement {
    let (x, y) = rect.center();
    GdsElement::GdsTextElem(GdsTextElem {
        string: text.to_string(),
        layer: layer.gds,
        texttype: layer.purpose,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

fn reference(placed: &Placement) -> GdsElement {
    // A flip left to right is a reflection about the x axis turned by 180 degrees.
    let strans = placed.flip.then(|| GdsStrans {
        reflected: true,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: Some(180.0),
    });
    GdsElement::GdsStructRef(GdsStructRef {
        name: placed.cell.name.clone(),
        xy: GdsPoint::new(placed.dx as i32, placed.dy as i32),
        strans,
        ..Default::default()
    })
}

/// Shapes and child references of one structure; ports and labels only where `top` is set.
fn structure(cell: &Cell, top: bool) -> Result<GdsStruct, Error> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer, &shape.rect));
    }
    for placed in &cell.instances {
        structure.elems.push(reference(placed));
    }
    if top {
        for port in &cell.ports {
            let (pin, text) = pin_layers(port.layer)
                .ok_or_else(|| Error::Io(format!("port {} is on {}, which has no pin purpose", port.name, port.layer.name)))?;
            structure.elems.push(boundary(pin, &port.rect));
            structure.elems.push(label(&port.name, text, &port.rect));
        }
        for named in &cell.labels {
            let (_, text) = pin_layers(named.layer)
                .ok_or_else(|| Error::Io(format!("label {} is on {}, which has no label purpose", named.name, named.layer.name)))?;
            structure.elems.push(label(&named.name, text, &named.rect));
        }
        if let Some(bbox) = cell.flat().bbox() {
            structure.elems.push(boundary(BOUNDARY, &bbox));
        }
    }
    Ok(structure)
}

/// Children before parents, each name once; two different cells under one name are refused.
fn collect<'a>(cell: &'a Cell, seen: &mut Vec<&'a Cell>) -> Result<(), Error> {
    for placed in &cell.instances {
        collect(&placed.cell, seen)?;
        match seen.iter().find(|c| c.name == placed.cell.name) {
            Some(other) if *other != &placed.cell => {
                return Err(Error::Io(format!("two different cells are named {}", placed.cell.name)));
            }
            Some(_) => {}
            None => seen.push(&placed.cell),
        }
    }
    Ok(())
}

/// The cell and every cell it places as a GDS library, 1 nm a database unit. Only the top
/// structure carries pins, labels and the boundary.
pub fn library(cell: &Cell) -> Result<GdsLibrary, Error> {
    let mut children = Vec::new();
    collect(cell, &mut children)?;
    if children.iter().any(|c| c.name == cell.name) {
        return Err(Error::Io(format!("{} places a cell of its own name", cell.name)));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for child in children {
        lib.structs.push(structure(child, false)?);
    }
    lib.structs.push(structure(cell, true)?);
    Ok(lib)
}

pub fn write(cell: &Cell, path: &std::path::Path) -> Result<(), Error> {
    let lib = library(cell)?;
    lib.save(path).map_err(|err| Error::Io(format!("{}: {err:?}", path.display())))
}
