//! Rectangles, cells and ports.

use crate::tech::Layer;
use crate::units::Nm;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    pub fn center(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grown by `d` on every side.
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// True where the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True where the two share area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }
}

/// A drawn rectangle, with the net it carries where it conducts.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A port: a named piece of metal in the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A child cell placed in its parent. A point (x, y) of the child lands at (x + dx, y + dy), or at
/// (dx - x, y + dy) where the child is flipped left to right.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub cell: Cell,
    pub dx: Nm,
    pub dy: Nm,
    pub flip: bool,
}

impl Placement {
    pub fn map(&self, rect: &Rect) -> Rect {
        if self.flip {
            Rect::new(self.dx - rect.x1, rect.y0 + self.dy, self.dx - rect.x0, rect.y1 + self.dy)
        } else {
            rect.translate(self.dx, self.dy)
        }
    }

    /// The child's bounding box where it is placed.
    pub fn bbox(&self) -> Option<Rect> {
        self.cell.flat().bbox().map(|b| self.map(&b))
    }
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    /// Net names on metal that are not ports, written as text on the label purpose
    pub labels: Vec<Port>,
    pub instances: Vec<Placement>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
    }

    pub fn add_port(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.ports.push(Port {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    /// Bounding box of every shape.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
    }

    /// Every shape of the cell and of its children, in the cell's own coordinates. Ports and labels
    /// are the cell's own.
    pub fn flat(&self) -> Cell {
        let mut flat = Cell {
            name: self.name.clone(),
            shapes: self.shapes.clone(),
            ports: self.ports.clone(),
            labels: self.labels.clone(),
            instances: Vec::new(),
        };
        for placed in &self.instances {
            for shape in placed.cell.flat().shapes {
                flat.shapes.push(Shape {
                    layer: shape.layer,
                    rect: placed.map(&shape.rect),
                    net: shape.net,
                });
            }
        }
        flat
    }

    /// Moves the cell so that its bounding box starts at the origin.
    pub fn to_origin(&mut self) {
        assert!(self.instances.is_empty(), "to_origin moves only a flat cell");
        if let Some(bbox) = self.bbox() {
            let (dx, dy) = (-bbox.x0, -bbox.y0);
            for shape in &mut self.shapes {
                shape.rect = shape.rect.translate(dx, dy);
            }
            for port in self.ports.iter_mut().chain(self.labels.iter_mut()) {
                port.rect = port.rect.translate(dx, dy);
            }
        }
    }

    /// Shapes on one layer.
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    /// Pairs of shapes that touch on one conducting layer but carry different nets.
    pub fn net_clashes(&self, layers: &[Layer]) -> Vec<(Shape, Shape)> {
        let mut clashes = Vec::new();
        for layer in layers {
            let tagged: Vec<&Shape> = self.on(*layer).filter(|s| s.net.is_some()).collect();
            for (i, a) in tagged.iter().enumerate() {
                for b in &tagged[i + 1..] {
                    if a.net != b.net && a.rect.touches(&b.rect) {
                        clashes.push(((*a).clone(), (*b).clone()));
                    }
                }
            }
        }
        clashes
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::sky130::{LI, MET1};

    #[test]
    fn touching_and_overlap() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert!(!a.overlaps(&Rect::new(10, 0, 20, 10)));
        assert!(!a.touches(&Rect::new(11, 0, 20, 10)));
        assert_eq!(Rect::new(10, 10, 0, 0), a);
    }

    #[test]
    fn flipped_child_lands_mirrored() {
        let mut child = Cell::new("c");
        child.add(LI, Rect::new(0, 0, 100, 50), Some("A"));
        child.add(LI, Rect::new(300, 0, 400, 50), Some("B"));
        let mut top = Cell::new("t");
        top.instances.push(Placement { cell: child.clone(), dx: 1000, dy: 10, flip: true });
        top.instances.push(Placement { cell: child, dx: 2000, dy: 0, flip: false });
        let flat = top.flat();
        let a: Vec<Rect> = flat.shapes.iter().filter(|s| s.net.as_deref() == Some("A")).map(|s| s.rect).collect();
        assert_eq!(a, [Rect::new(900, 10, 1000, 60), Rect::new(2000, 0, 2100, 50)]);
        assert_eq!(top.instances[0].bbox(), Some(Rect::new(600, 10, 1000, 60)));
        assert_eq!(flat.bbox(), Some(Rect::new(600, 0, 2400, 60)));
    }

    #[test]
    fn finds_clashing_nets() {
        let mut cell = Cell::new("t");
        cell.add(LI, Rect::new(0, 0, 100, 100), Some("A"));
        cell.add(LI, Rect::new(100, 0, 200, 100), Some("B"));
        cell.add(MET1, Rect::new(0, 0, 100, 100), Some("B"));
        cell.add(LI, Rect::new(300, 0, 400, 100), Some("A"));
        let clashes = cell.net_clashes(&[LI, MET1]);
        assert_eq!(clashes.len(), 1);
        assert_eq!(clashes[0].0.net.as_deref(), Some("A"));
        assert_eq!(clashes[0].1.net.as_deref(), Some("B"));
    }
}
