//! Contact rows along tap strips, shared by the MOS rows, the resistor arrays and the guard rings.

use crate::geom::{Cell, Rect};
use crate::tech::sky130::*;
use crate::units::Nm;

/// Which way a contact row runs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Run {
    Horizontal,
    Vertical,
}

/// licon.7 at both ends of a tap strip, for its licons and its mcons alike.
pub const STRIP_END_MARGINS: (Nm, Nm) = (LICON_7_TAP_ENCLOSURE_ONE_WAY, LICON_7_TAP_ENCLOSURE_ONE_WAY);

/// Licons and then mcons on one line at `across`, from `start` over `length`, each kept its own margin
/// clear of both ends. Returns the number of licons.
pub fn contact_row(cell: &mut Cell, net: &str, start: Nm, length: Nm, across: Nm, run: Run, margins: (Nm, Nm)) -> usize {
    let mut place = |layer, along: Nm, size: Nm| {
        let rect = match run {
            Run::Horizontal => Rect::new(along, across, along + size, across + size),
            Run::Vertical => Rect::new(across, along, across + size, along + size),
        };
        cell.add(layer, rect, Some(net));
    };
    let (licons, offset) = fit_cuts(length, LICON_1_SIZE, LICON_2_SPACE, margins.0);
    for k in 0..licons {
        place(LICON, start + offset + k as Nm * (LICON_1_SIZE + LICON_2_SPACE), LICON_1_SIZE);
    }
    let (mcons, offset) = fit_cuts(length, CT_1_SIZE, CT_2_SPACE, margins.1);
    for k in 0..mcons {
        place(MCON, start + offset + k as Nm * (CT_1_SIZE + CT_2_SPACE), CT_1_SIZE);
    }
    licons
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_run_either_way_on_one_line() {
        let mut across = Cell::new("h");
        let count = contact_row(&mut across, "B", 1000, 2000, 500, Run::Horizontal, STRIP_END_MARGINS);
        let mut down = Cell::new("v");
        assert_eq!(contact_row(&mut down, "B", 1000, 2000, 500, Run::Vertical, STRIP_END_MARGINS), count);
        assert_eq!(count, across.on(LICON).count());
        for (a, b) in across.shapes.iter().zip(&down.shapes) {
            assert_eq!((a.rect.x0, a.rect.y0, a.rect.x1, a.rect.y1), (b.rect.y0, b.rect.x0, b.rect.y1, b.rect.x1));
        }
        for shape in &across.shapes {
            assert_eq!(shape.rect.y0, 500);
            assert!(shape.rect.x0 >= 1000 + LICON_7_TAP_ENCLOSURE_ONE_WAY && shape.rect.x1 <= 3000 - LICON_7_TAP_ENCLOSURE_ONE_WAY);
        }
    }
}
