//! Every rule value in src/tech/sky130.rs against the kit's own decks under $PDK_ROOT.

use tonmir::tech::sky130::*;
use tonmir::units::Nm;

fn kit_file(relative: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let path = format!("{root}/sky130A/libs.tech/{relative}");
    std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{path}: {err}"))
}

/// Statements of a deck, with Magic's backslash continuations joined.
fn statements(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut current = String::new();
    for line in text.lines() {
        let trimmed = line.trim_end();
        if let Some(head) = trimmed.strip_suffix('\\') {
            current.push_str(head);
            current.push(' ');
        } else {
            current.push_str(trimmed);
            out.push(std::mem::take(&mut current));
        }
    }
    out
}

fn has_token(statement: &str, token: &str) -> bool {
    statement
        .split(|c: char| !(c.is_ascii_alphanumeric() || c == '.'))
        .any(|word| word == token || word.strip_suffix("um") == Some(token))
}

/// Some statement names the rule and carries the value as a whole token.
fn stated(deck: &[String], rule: &str, value: &str) -> bool {
    deck.iter().any(|s| s.contains(rule) && has_token(s, value))
}

/// As `stated`, comparing numbers, so that the deck's 0.240 matches 0.24.
fn stated_number(deck: &[String], rule: &str, value: f64) -> bool {
    deck.iter().any(|s| {
        s.contains(rule)
            && s
                .split(|c: char| !(c.is_ascii_alphanumeric() || c == '.'))
                .filter_map(|word| word.strip_suffix("um").unwrap_or(word).parse::<f64>().ok())
                .any(|number| (number - value).abs() < 1e-9)
    })
}

#[test]
fn klayout_deck_values() {
    let deck = statements(&kit_file("klayout/drc/sky130A_mr.drc"));
    let rules: [(&str, Nm); 45] = [
        ("\"poly.1a\"", POLY_1A_WIDTH),
        ("\"poly.2\"", POLY_2_SPACE),
        ("\"difftap.1_a\"", DIFFTAP_1_WIDTH),
        ("\"difftap.3\"", DIFFTAP_3_SPACE),
        ("\"nwell.1\"", NWELL_1_WIDTH),
        ("\"nsdm.2\"", NSDM_2_WIDTH),
        ("\"nsdm.1\"", NSD_PSD_1_SPACE),
        ("\"lvtn.1a\"", LVTN_1A_WIDTH),
        ("\"npc.1\"", NPC_1_WIDTH),
        ("\"licon.4\"", LICON_4_NPC_SPACE),
        ("\"li.1\"", LI_1_WIDTH),
        ("\"li.3\"", LI_3_SPACE),
        ("\"li.5\"", LI_5_ENCLOSURE_ONE_WAY),
        ("\"ct.1_a\"", CT_1_SIZE),
        ("\"ct.2\"", CT_2_SPACE),
        ("\"m1.1\"", MET1_1_WIDTH),
        ("\"m1.2\"", MET1_2_SPACE),
        ("\"791_m1.4\"", MET1_4_ENCLOSURE),
        ("\"m1.5\"", MET1_5_ENCLOSURE_ONE_WAY),
        ("\"via.1a_a\"", VIA_1A_SIZE),
        ("\"via.2\"", VIA_2_SPACE),
        ("\"via.4a\"", VIA_4A_MET1_ENCLOSURE),
        ("\"via.5a\"", VIA_5A_MET1_ENCLOSURE_ONE_WAY),
        ("\"m2.1\"", MET2_1_WIDTH),
        ("\"m2.2\"", MET2_2_SPACE),
        ("\"m2.4\"", MET2_4_ENCLOSURE),
        ("\"m2.5\"", MET2_5_ENCLOSURE_ONE_WAY),
        ("\"via2.1a_a\"", VIA2_1A_SIZE),
        ("\"via2.2\"", VIA2_2_SPACE),
        ("\"via2.4\"", VIA2_4_MET2_ENCLOSURE),
        ("\"via2.5\"", VIA2_5_MET2_ENCLOSURE_ADJACENT),
        ("\"m3.1\"", MET3_1_WIDTH),
        ("\"m3.2\"", MET3_2_SPACE),
        ("\"m3.4\"", MET3_4_ENCLOSURE),
        ("\"via3.1_a\"", VIA3_1_SIZE),
        ("\"via3.2\"", VIA3_2_SPACE),
        ("\"via3.4\"", VIA3_4_MET3_ENCLOSURE),
        ("\"m4.1\"", MET4_1_WIDTH),
        ("\"m4.3\"", MET4_3_ENCLOSURE),
        ("\"capm.1\"", CAPM_1_WIDTH),
        ("\"capm.2a\"", CAPM_2A_SPACE),
        ("\"capm.3\"", CAPM_3_MET3_ENCLOSURE),
        ("\"capm.4\"", CAPM_4_VIA3_ENCLOSURE),
        ("\"urpm.1a\"", URPM_1A_WIDTH),
        ("\"urpm.2\"", URPM_2_SPACE),
    ];
    let mut wrong = Vec::new();
    for (rule, value) in rules {
        if !stated_number(&deck, rule, value as f64 / 1000.0) {
            wrong.push(format!("{rule} = {value} nm"));
        }
    }
    // areas are in um2
    for (rule, area) in [
        ("\"li.6\"", LI_6_AREA),
        ("\"m1.6\"", MET1_6_AREA),
        ("\"m2.6\"", MET2_6_AREA),
        ("\"m3.6\"", MET3_6_AREA),
    ] {
        let text = format!("{}", area as f64 / 1e6);
        if !stated_number(&deck, rule, area as f64 / 1e6) {
            wrong.push(format!("{rule} = {text} um2"));
        }
    }
    assert!(wrong.is_empty(), "not as the KLayout deck states: {wrong:?}");
}

/// Rules that only the kit's full KLayout deck states: the deck that signoff runs has no licon.15.
#[test]
fn klayout_full_deck_values() {
    let deck = statements(&kit_file("klayout/drc/sky130A.lydrc"));
    let mut wrong = Vec::new();
    for (rule, value) in [("\"licon.15\"", LICON_15_NPC_ENCLOSURE)] {
        if !stated_number(&deck, rule, value as f64 / 1000.0) {
            wrong.push(format!("{rule} = {value} nm"));
        }
    }
    assert!(wrong.is_empty(), "not as the kit's full KLayout deck states: {wrong:?}");
}

#[test]
fn magic_tech_values() {
    let text = kit_file("magic/sky130A.tech");
    let tech = statements(&text);
    let rules: [(&str, Nm); 17] = [
        ("(poly.1b)", POLY_1B_PFET_LVT_LENGTH),
        ("(poly.7)", POLY_7_DIFF_EXTENSION),
        ("(poly.8)", POLY_8_ENDCAP),
        ("(licon.1)", LICON_1_SIZE),
        ("(licon.2)", LICON_2_SPACE),
        ("(licon.5a)", LICON_5A_DIFF_ENCLOSURE),
        ("(licon.5c)", LICON_5C_DIFF_ENCLOSURE_ONE_WAY),
        ("(licon.7)", LICON_7_TAP_ENCLOSURE_ONE_WAY),
        ("(licon.8)", LICON_8_POLY_ENCLOSURE),
        ("(licon.8a)", LICON_8A_POLY_ENCLOSURE_ONE_WAY),
        ("(licon.11)", LICON_11_GATE_SPACE),
        ("(licon.14)", LICON_14_POLY_CONTACT_DIFF_SPACE),
        ("(diff/tap.2)", DIFFTAP_2_GATE_WIDTH),
        ("(diff/tap.8)", DIFFTAP_8_NWELL_ENCLOSES_PDIFF),
        ("(diff/tap.10)", DIFFTAP_10_NWELL_ENCLOSES_NTAP),
        ("(poly.9)", POLY_9_RESISTOR_SPACE),
        ("(licon.1c + li.5)", LICON_1C_RESISTOR_CONTACT),
    ];
    let mut wrong = Vec::new();
    for (rule, value) in rules {
        if !stated(&tech, rule, &value.to_string()) {
            wrong.push(format!("{rule} = {value}"));
        }
    }
    let sum = LICON_9_PSDM_SPACE + NSD_PSD_5A_ENCLOSES_DIFF;
    if !stated(&tech, "(licon.9 + psdm.5a)", &sum.to_string()) {
        wrong.push(format!("licon.9 + psdm.5a = {sum}"));
    }
    let slot = LICON_1B_SLOT_WIDTH + 2 * LI_5_ENCLOSURE_ONE_WAY;
    if !stated(&tech, "(licon.1b + 2 * li.5)", &slot.to_string()) {
        wrong.push(format!("licon.1b + 2 * li.5 = {slot}"));
    }
    if !stated(&tech, "(nsd.5a)", &NSD_PSD_5A_ENCLOSES_DIFF.to_string()) {
        wrong.push("nsd.5a".into());
    }
    if !tech.iter().any(|s| s.contains("(LU.2)") && s.contains(&format!("{:.1}um", LU_2_TAP_DISTANCE as f64 / 1000.0))) {
        wrong.push("LU.2".into());
    }

    // layers that Magic grows around their devices when it writes GDS
    for (layer, grow) in [("layer NPC pc", NPC_POLY_CONTACT_GROW), ("layer LVTN", LVTN_4B_ENCLOSES_GATE)] {
        let lines: Vec<&str> = text.lines().collect();
        let found = lines.iter().enumerate().any(|(index, line)| {
            line.trim_start().starts_with(layer)
                && lines[index + 1..(index + 4).min(lines.len())]
                    .iter()
                    .any(|next| next.split_whitespace().collect::<Vec<_>>() == ["grow", &grow.to_string()])
        });
        if !found {
            wrong.push(format!("{layer} grow {grow}"));
        }
    }
    assert!(wrong.is_empty(), "not as Magic's technology file states: {wrong:?}");
}

#[test]
fn a_wrong_value_is_noticed() {
    let deck = statements("m1.width(0.14, euclidian).output(\"m1.1\", \"m1.1 : min. m1 width : 0.14um\")\n");
    assert!(stated(&deck, "\"m1.1\"", "0.14"));
    assert!(!stated(&deck, "\"m1.1\"", "0.15"));
    assert!(!stated(&deck, "\"m1.1\"", "0.1"));
    let area = statements("m3.with_area(0..0.240).output(\"m3.6\", \"m3.6 : min. m3 area : 0.240um²\")\n");
    assert!(stated_number(&area, "\"m3.6\"", 0.24));
    assert!(!stated_number(&area, "\"m3.6\"", 0.2));
    let tech = statements(" width *li 170 \\\n  \"Local interconnect width < %d (li.1)\"\n");
    assert!(stated(&tech, "(li.1)", "170"));
    assert!(!stated(&tech, "(li.1)", "17"));
}
