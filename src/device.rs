//! The kit's devices that TONMIR draws, with their model names and size limits.

use crate::error::Error;
use crate::tech::sky130;
use crate::units::{fmt_um, Nm};
use std::fmt;
use std::str::FromStr;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Dev {
    Nfet01v8,
    Pfet01v8,
    Nfet01v8Lvt,
    Pfet01v8Lvt,
    ResXhighPo,
    CapMimM3_1,
}

/// Carrier type of a MOS device.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Smallest drawn gate length of the process.
pub const PROCESS_MIN_L: Nm = sky130::POLY_1A_WIDTH;
/// Analog cells use at least twice the process minimum.
pub const ANALOG_MIN_L: Nm = 2 * PROCESS_MIN_L;
/// pfet_01v8_lvt has no model below this length.
pub const PFET_LVT_MIN_L: Nm = sky130::POLY_1B_PFET_LVT_LENGTH;
/// Upper end of the kit's model bins in W.
pub const MODEL_MAX_SIZE: Nm = 100_000;
/// Longest gate that the kit's MOS models take; ngspice finds no model bin past it.
pub const MODEL_MAX_L: Nm = 20_000;
/// Finger count of one device in a pair or mirror.
pub const MAX_FINGERS: usize = 64;

impl Dev {
    pub const ALL: [Dev; 6] = [
        Dev::Nfet01v8,
        Dev::Pfet01v8,
        Dev::Nfet01v8Lvt,
        Dev::Pfet01v8Lvt,
        Dev::ResXhighPo,
        Dev::CapMimM3_1,
    ];

    /// The kit's short name, as the command line takes it.
    pub fn name(self) -> &'static str {
        match self {
            Dev::Nfet01v8 => "nfet_01v8",
            Dev::Pfet01v8 => "pfet_01v8",
            Dev::Nfet01v8Lvt => "nfet_01v8_lvt",
            Dev::Pfet01v8Lvt => "pfet_01v8_lvt",
            Dev::ResXhighPo => "res_xhigh_po",
            Dev::CapMimM3_1 => "cap_mim_m3_1",
        }
    }

    /// The subcircuit name of the kit's models.
    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn polarity(self) -> Option<Polarity> {
        match self {
            Dev::Nfet01v8 | Dev::Nfet01v8Lvt => Some(Polarity::N),
            Dev::Pfet01v8 | Dev::Pfet01v8Lvt => Some(Polarity::P),
            _ => None,
        }
    }

    pub fn is_lvt(self) -> bool {
        matches!(self, Dev::Nfet01v8Lvt | Dev::Pfet01v8Lvt)
    }

    /// Shortest L that an analog cell may use with this device.
    pub fn min_analog_l(self) -> Nm {
        match self {
            Dev::Pfet01v8Lvt => PFET_LVT_MIN_L.max(ANALOG_MIN_L),
            _ => ANALOG_MIN_L,
        }
    }

    /// Narrowest finger (diff/tap.2), which every MOS model of the kit covers.
    pub fn min_w(self) -> Nm {
        sky130::DIFFTAP_2_GATE_WIDTH
    }

    /// Checks a MOS finger size against this device's rules.
    pub fn check_mos(self, w: Nm, l: Nm) -> Result<(), Error> {
        if self.polarity().is_none() {
            return Err(Error::param(
                "dev",
                self.name(),
                "a pair or mirror needs a MOS device (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt)",
            ));
        }
        let min_l = self.min_analog_l();
        if l < min_l {
            let rule = match self {
                Dev::Pfet01v8Lvt => format!(
                    "pfet_01v8_lvt needs L of at least {} um",
                    fmt_um(PFET_LVT_MIN_L)
                ),
                _ => format!(
                    "L of an analog cell must be at least {} um, twice the {} um process minimum",
                    fmt_um(ANALOG_MIN_L),
                    fmt_um(PROCESS_MIN_L)
                ),
            };
            return Err(Error::param("l", fmt_um(l), rule));
        }
        if l > MODEL_MAX_L {
            return Err(Error::param(
                "l",
                fmt_um(l),
                format!("the kit's models end at L = {} um", fmt_um(MODEL_MAX_L)),
            ));
        }
        if w < self.min_w() {
            return Err(Error::param(
                "w",
                fmt_um(w),
                format!(
                    "{} needs W of at least {} um (diff/tap.2 and the model bins)",
                    self.name(),
                    fmt_um(self.min_w())
                ),
            ));
        }
        if w > MODEL_MAX_SIZE {
            return Err(Error::param(
                "w",
                fmt_um(w),
                format!("the kit's models end at W = {} um", fmt_um(MODEL_MAX_SIZE)),
            ));
        }
        Ok(())
    }
}

impl fmt::Display for Dev {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl FromStr for Dev {
    type Err = Error;

    fn from_str(text: &str) -> Result<Self, Error> {
        Dev::ALL
            .iter()
            .copied()
            .find(|dev| dev.name() == text || dev.model() == text)
            .ok_or_else(|| {
                let known: Vec<&str> = Dev::ALL.iter().map(|dev| dev.name()).collect();
                Error::param(
                    "dev",
                    text,
                    format!("unknown device; the known devices are {}", known.join(", ")),
                )
            })
    }
}

/// Checks the finger count of one device: even, from 2 to 64.
pub fn check_fingers(fingers: usize) -> Result<(), Error> {
    if fingers < 2 || fingers > MAX_FINGERS || fingers % 2 != 0 {
        return Err(Error::param(
            "fingers",
            fingers,
            format!("fingers must be a multiple of two from 2 to {MAX_FINGERS} per device"),
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn longest_gate_of_the_models() {
        assert!(Dev::Nfet01v8.check_mos(2000, MODEL_MAX_L).is_ok());
        let text = Dev::Pfet01v8.check_mos(2000, MODEL_MAX_L + 5).unwrap_err().to_string();
        assert!(text.contains("l = 20.005") && text.contains("20 um"), "{text}");
    }

    #[test]
    fn analog_length_limit() {
        let dev = Dev::Nfet01v8;
        let err = dev.check_mos(2000, 295).unwrap_err();
        let text = err.to_string();
        assert!(text.contains("l = 0.295"), "{text}");
        assert!(text.contains("0.3 um"), "{text}");
        assert!(dev.check_mos(2000, 300).is_ok());
        for dev in [Dev::Pfet01v8, Dev::Nfet01v8Lvt] {
            assert!(dev.check_mos(2000, 295).is_err());
            assert!(dev.check_mos(2000, 300).is_ok());
        }
    }

    #[test]
    fn lvt_pmos_length_limit() {
        let dev = Dev::Pfet01v8Lvt;
        let err = dev.check_mos(2000, 345).unwrap_err().to_string();
        assert!(err.contains("l = 0.345") && err.contains("pfet_01v8_lvt"), "{err}");
        assert!(dev.check_mos(2000, 350).is_ok());
    }

    #[test]
    fn unknown_device_lists_known_names() {
        let err = "nokit_fet".parse::<Dev>().unwrap_err().to_string();
        assert!(err.contains("nokit_fet"), "{err}");
        for dev in Dev::ALL {
            assert!(err.contains(dev.name()), "{err}");
        }
        assert_eq!("sky130_fd_pr__pfet_01v8".parse::<Dev>().unwrap(), Dev::Pfet01v8);
    }

    #[test]
    fn width_limits() {
        assert!(Dev::Nfet01v8.check_mos(415, 1000).is_err());
        assert!(Dev::Nfet01v8.check_mos(420, 1000).is_ok());
        assert!(Dev::Nfet01v8.check_mos(100_005, 1000).is_err());
        assert!(Dev::ResXhighPo.check_mos(1000, 1000).is_err());
    }

    #[test]
    fn finger_counts() {
        assert!(check_fingers(2).is_ok());
        assert!(check_fingers(64).is_ok());
        for bad in [0, 1, 3, 5, 66] {
            assert!(check_fingers(bad).is_err(), "{bad}");
        }
    }
}
