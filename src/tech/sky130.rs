//! SKY130 layers and the design rules we draw to, in nm.
//!
//! Rule names and values follow the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) and
//! Magic's technology file (libs.tech/magic/sky130A.tech); where only Magic checks a rule, its
//! value is taken from there.

use super::Layer;
use crate::units::Nm;

// Drawing layers
pub const NWELL: Layer = Layer::new("nwell", 64, 20);
pub const DIFF: Layer = Layer::new("diff", 65, 20);
pub const TAP: Layer = Layer::new("tap", 65, 44);
pub const POLY: Layer = Layer::new("poly", 66, 20);
pub const LICON: Layer = Layer::new("licon1", 66, 44);
pub const NPC: Layer = Layer::new("npc", 95, 20);
pub const NSDM: Layer = Layer::new("nsdm", 93, 44);
pub const PSDM: Layer = Layer::new("psdm", 94, 20);
pub const LVTN: Layer = Layer::new("lvtn", 125, 44);
pub const LI: Layer = Layer::new("li1", 67, 20);
pub const MCON: Layer = Layer::new("mcon", 67, 44);
pub const MET1: Layer = Layer::new("met1", 68, 20);
pub const VIA: Layer = Layer::new("via", 68, 44);
pub const MET2: Layer = Layer::new("met2", 69, 20);
pub const VIA2: Layer = Layer::new("via2", 69, 44);
pub const MET3: Layer = Layer::new("met3", 70, 20);
pub const VIA3: Layer = Layer::new("via3", 70, 44);
pub const MET4: Layer = Layer::new("met4", 71, 20);
pub const POLYRES: Layer = Layer::new("poly.res", 66, 13);
pub const URPM: Layer = Layer::new("urpm", 79, 20);
pub const CAPM: Layer = Layer::new("capm", 89, 44);
pub const BOUNDARY: Layer = Layer::new("prBoundary", 235, 4);

// Pin and label purposes of the routing layers
pub const LI_PIN: Layer = Layer::new("li1", 67, 16);
pub const LI_LABEL: Layer = Layer::new("li1", 67, 5);
pub const MET1_PIN: Layer = Layer::new("met1", 68, 16);
pub const MET1_LABEL: Layer = Layer::new("met1", 68, 5);
pub const MET2_PIN: Layer = Layer::new("met2", 69, 16);
pub const MET2_LABEL: Layer = Layer::new("met2", 69, 5);
pub const MET3_PIN: Layer = Layer::new("met3", 70, 16);
pub const MET3_LABEL: Layer = Layer::new("met3", 70, 5);
pub const MET4_PIN: Layer = Layer::new("met4", 71, 16);
pub const MET4_LABEL: Layer = Layer::new("met4", 71, 5);

/// Pin and label purposes of a routing layer, where it has them.
pub fn pin_layers(layer: Layer) -> Option<(Layer, Layer)> {
    match layer {
        l if l == LI => Some((LI_PIN, LI_LABEL)),
        l if l == MET1 => Some((MET1_PIN, MET1_LABEL)),
        l if l == MET2 => Some((MET2_PIN, MET2_LABEL)),
        l if l == MET3 => Some((MET3_PIN, MET3_LABEL)),
        l if l == MET4 => Some((MET4_PIN, MET4_LABEL)),
        _ => None,
    }
}

/// Every drawing layer that a cell may hold, for reading a GDS back.
pub const DRAWING: [Layer; 21] = [
    NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, POLYRES,
    URPM, CAPM,
];

/// The drawing layer of a GDS layer and purpose, where we draw on it.
pub fn drawing_layer(gds: i16, purpose: i16) -> Option<Layer> {
    DRAWING.iter().copied().find(|l| l.gds == gds && l.purpose == purpose)
}

/// The routing layer whose pin purpose is this GDS layer and purpose.
pub fn pin_owner(gds: i16, purpose: i16) -> Option<Layer> {
    [LI, MET1, MET2, MET3, MET4]
        .into_iter()
        .find(|l| matches!(pin_layers(*l), Some((pin, _)) if pin.gds == gds && pin.purpose == purpose))
}

/// The routing layer whose label purpose is this GDS layer and purpose.
pub fn label_owner(gds: i16, purpose: i16) -> Option<Layer> {
    [LI, MET1, MET2, MET3, MET4]
        .into_iter()
        .find(|l| matches!(pin_layers(*l), Some((_, label)) if label.gds == gds && label.purpose == purpose))
}

// nwell
pub const NWELL_1_WIDTH: Nm = 840;

// diff and tap
pub const DIFFTAP_1_WIDTH: Nm = 150;
pub const DIFFTAP_2_GATE_WIDTH: Nm = 420;
pub const DIFFTAP_3_SPACE: Nm = 270;
pub const DIFFTAP_8_NWELL_ENCLOSES_PDIFF: Nm = 180;
pub const DIFFTAP_10_NWELL_ENCLOSES_NTAP: Nm = 180;

// poly
pub const POLY_1A_WIDTH: Nm = 150;
/// poly.1b: gate length of pfet_01v8_lvt
pub const POLY_1B_PFET_LVT_LENGTH: Nm = 350;
pub const POLY_2_SPACE: Nm = 210;
pub const POLY_7_DIFF_EXTENSION: Nm = 250;
pub const POLY_8_ENDCAP: Nm = 130;

// implants
pub const NSD_PSD_5A_ENCLOSES_DIFF: Nm = 125;
pub const NSDM_2_WIDTH: Nm = 380;
/// nsdm.1 and psdm.1: spacing of one implant in the periphery
pub const NSD_PSD_1_SPACE: Nm = 380;
pub const LVTN_1A_WIDTH: Nm = 380;
pub const LVTN_4B_ENCLOSES_GATE: Nm = 180;

// licon
pub const LICON_1_SIZE: Nm = 170;
pub const LICON_2_SPACE: Nm = 170;
pub const LICON_4_NPC_SPACE: Nm = 90;
pub const LICON_5A_DIFF_ENCLOSURE: Nm = 40;
pub const LICON_5C_DIFF_ENCLOSURE_ONE_WAY: Nm = 60;
pub const LICON_7_TAP_ENCLOSURE_ONE_WAY: Nm = 120;
pub const LICON_8_POLY_ENCLOSURE: Nm = 50;
pub const LICON_8A_POLY_ENCLOSURE_ONE_WAY: Nm = 80;
pub const LICON_9_PSDM_SPACE: Nm = 110;
pub const LICON_11_GATE_SPACE: Nm = 55;
pub const LICON_14_POLY_CONTACT_DIFF_SPACE: Nm = 190;
/// licon.15: NPC enclosure of a contact on poly
pub const LICON_15_NPC_ENCLOSURE: Nm = 100;

/// NPC around a poly contact, as Magic grows it when it writes GDS.
pub const NPC_POLY_CONTACT_GROW: Nm = 100;
pub const NPC_1_WIDTH: Nm = 270;

// li1
pub const LI_1_WIDTH: Nm = 170;
pub const LI_3_SPACE: Nm = 170;
pub const LI_5_ENCLOSURE_ONE_WAY: Nm = 80;
/// li.6, in nm2
pub const LI_6_AREA: Nm = 56_100;

// mcon
pub const CT_1_SIZE: Nm = 170;
pub const CT_2_SPACE: Nm = 190;

// met1
pub const MET1_1_WIDTH: Nm = 140;
pub const MET1_2_SPACE: Nm = 140;
pub const MET1_4_ENCLOSURE: Nm = 30;
pub const MET1_5_ENCLOSURE_ONE_WAY: Nm = 60;
/// met1.6, in nm2
pub const MET1_6_AREA: Nm = 83_000;

// via and met2
pub const VIA_1A_SIZE: Nm = 150;
pub const VIA_2_SPACE: Nm = 170;
pub const VIA_4A_MET1_ENCLOSURE: Nm = 55;
pub const VIA_5A_MET1_ENCLOSURE_ONE_WAY: Nm = 85;
pub const MET2_1_WIDTH: Nm = 140;
pub const MET2_2_SPACE: Nm = 140;
pub const MET2_4_ENCLOSURE: Nm = 55;
pub const MET2_5_ENCLOSURE_ONE_WAY: Nm = 85;
/// met2.6, in nm2
pub const MET2_6_AREA: Nm = 67_600;

// via2 and met3
pub const VIA2_1A_SIZE: Nm = 200;
pub const VIA2_2_SPACE: Nm = 200;
pub const VIA2_4_MET2_ENCLOSURE: Nm = 40;
pub const VIA2_5_MET2_ENCLOSURE_ADJACENT: Nm = 85;
pub const MET3_1_WIDTH: Nm = 300;
pub const MET3_2_SPACE: Nm = 300;
pub const MET3_4_ENCLOSURE: Nm = 65;
/// met3.6, in nm2
pub const MET3_6_AREA: Nm = 240_000;

// via3 and met4
pub const VIA3_1_SIZE: Nm = 200;
pub const VIA3_2_SPACE: Nm = 200;
pub const VIA3_4_MET3_ENCLOSURE: Nm = 60;
pub const MET4_1_WIDTH: Nm = 300;
pub const MET4_3_ENCLOSURE: Nm = 65;

// MIM capacitor (capm)
pub const CAPM_1_WIDTH: Nm = 1_000;
pub const CAPM_2A_SPACE: Nm = 840;
pub const CAPM_3_MET3_ENCLOSURE: Nm = 140;
pub const CAPM_4_VIA3_ENCLOSURE: Nm = 140;

// precision poly resistor (urpm, poly.res)
pub const URPM_1A_WIDTH: Nm = 1_270;
pub const URPM_2_SPACE: Nm = 840;
/// poly.9: poly resistor to poly and to diffusion
pub const POLY_9_RESISTOR_SPACE: Nm = 480;
/// licon.1b: width of a resistor contact slot
pub const LICON_1B_SLOT_WIDTH: Nm = 190;
/// licon.1c + li.5: length of a resistor's contact region
pub const LICON_1C_RESISTOR_CONTACT: Nm = 2_160;

/// Latch-up: every diffusion within this distance of a tap of its well (LU.2, LU.3).
pub const LU_2_TAP_DISTANCE: Nm = 15_000;

/// Contacts of `size` at `space` that fit in `length` with `margin` at both ends, and the offset
/// of the first from the start, rounded down to the grid.
pub fn fit_cuts(length: Nm, size: Nm, space: Nm, margin: Nm) -> (usize, Nm) {
    let room = length - 2 * margin;
    if room < size {
        return (0, 0);
    }
    let count = ((room + space) / (size + space)) as usize;
    let used = count as Nm * size + (count as Nm - 1) * space;
    let offset = crate::units::snap_down((length - used) / 2);
    (count, offset)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fit_with_margin() {
        // 2 um of diffusion with 60 nm margin: (2000 - 120 + 170) / 340 = 6 contacts
        let (count, offset) = fit_cuts(2000, LICON_1_SIZE, LICON_2_SPACE, LICON_5C_DIFF_ENCLOSURE_ONE_WAY);
        assert_eq!(count, 6);
        assert!(offset >= LICON_5C_DIFF_ENCLOSURE_ONE_WAY);
        let top = offset + 6 * 170 + 5 * 170;
        assert!(2000 - top >= LICON_5C_DIFF_ENCLOSURE_ONE_WAY);
        assert_eq!(fit_cuts(200, 170, 170, 60), (0, 0));
        assert_eq!(fit_cuts(420, 170, 170, 60).0, 1);
    }
}
