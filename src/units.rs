//! Lengths in integer nanometres on the 5 nm manufacturing grid.

use crate::error::Error;

/// A length or coordinate in nanometres.
pub type Nm = i64;

/// The manufacturing grid of the kit.
pub const GRID: Nm = 5;

/// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

/// Nanometres as micrometres, for messages and netlists.
pub fn to_um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Formats a length in micrometres without trailing zeros (2000 -> "2", 295 -> "0.295").
pub fn fmt_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let value = value.abs();
    let whole = value / 1000;
    let frac = value % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let text = format!("{frac:03}");
        format!("{sign}{whole}.{}", text.trim_end_matches('0'))
    }
}

/// Rounds down to the grid.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the grid.
pub fn snap_up(value: Nm) -> Nm {
    -snap_down(-value)
}

/// A length in micrometres taken from a user, which must be positive and on the grid.
pub fn parse_length(param: &'static str, value: f64) -> Result<Nm, Error> {
    let scaled = value * 1000.0;
    let nm = scaled.round();
    if !value.is_finite() || value <= 0.0 {
        return Err(Error::param(param, value, "must be a positive length in um"));
    }
    if (scaled - nm).abs() > 1e-6 || (nm as Nm) % GRID != 0 {
        return Err(Error::param(param, value, "must lie on the 5 nm manufacturing grid"));
    }
    Ok(nm as Nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn converts_and_formats() {
        assert_eq!(um(0.295), 295);
        assert_eq!(um(1.0), 1000);
        assert_eq!(fmt_um(2000), "2");
        assert_eq!(fmt_um(295), "0.295");
        assert_eq!(fmt_um(350), "0.35");
        assert_eq!(fmt_um(-130), "-0.13");
    }

    #[test]
    fn snaps_to_grid() {
        assert_eq!(snap_down(7), 5);
        assert_eq!(snap_up(7), 10);
        assert_eq!(snap_down(-7), -10);
        assert_eq!(snap_up(-7), -5);
    }

    #[test]
    fn refuses_off_grid_and_negative() {
        assert_eq!(parse_length("w", 2.0).unwrap(), 2000);
        assert!(parse_length("w", 0.2951).is_err());
        assert!(parse_length("w", 0.002).is_err());
        assert!(parse_length("w", -1.0).is_err());
        assert!(parse_length("w", 0.0).is_err());
        assert!(parse_length("w", f64::NAN).is_err());
    }
}
