//! The constant-gm bias block as a hierarchical netlist of the library's own cells, sized from
//! sizing/bias.toml.

use crate::device::Dev;
use crate::error::Error;
use crate::netlist::{Instance, Subckt};
use crate::prim::cap::CapArray;
use crate::prim::mirror::{Mirror, Ratio, Size};
use crate::prim::pair::Pair;
use crate::prim::res::ResArray;
use crate::prim::transistor::Transistor;
use crate::prim::Drawn;
use crate::units::Nm;
use std::path::Path;
use toml::Value;

pub const PORTS: [&str; 6] = ["VDD", "VSS", "out1", "out2", "out3", "out4"];

/// Cascodes of the core that the sizing kept: none, M2c alone, or M2c and the PMOS cascodes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Cascodes {
    Plain,
    Nmos,
    Both,
}

/// One device of the sizing file.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Device {
    pub dev: Dev,
    pub w: Nm,
    pub l: Nm,
    pub fingers: usize,
    pub series: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub cascodes: Cascodes,
    pub iref_ua: f64,
    pub ib_ua: f64,
    pub icore_ua: f64,
    pub devices: Vec<(String, Device)>,
    pub sink: Vec<(String, Device)>,
    pub resistor: (Nm, f64, usize),
    pub capacitor: (usize, Nm),
    /// Where the sizing came from, for messages and the netlist header.
    pub source: String,
}

/// A refused sizing; `from_file` puts in the file's name.
fn refuse(what: impl Into<String>) -> Error {
    Error::param("sizing", "the sizing text", what)
}

fn from_file(err: Error, path: &str) -> Error {
    match err {
        Error::Param { param, rule, .. } if param == "sizing" => Error::Param { param, value: path.to_string(), rule },
        other => other,
    }
}

fn table<'a>(value: &'a Value, key: &str) -> Result<&'a toml::value::Table, Error> {
    value
        .get(key)
        .and_then(Value::as_table)
        .ok_or_else(|| refuse(format!("has no table [{key}]")))
}

fn number(table: &toml::value::Table, key: &str, place: &str) -> Result<f64, Error> {
    match table.get(key) {
        Some(Value::Float(v)) if v.is_finite() => Ok(*v),
        Some(Value::Integer(v)) => Ok(*v as f64),
        Some(other) => Err(refuse(format!("{place}.{key} is {other}, not a number"))),
        None => Err(refuse(format!("{place} has no {key}"))),
    }
}

fn count(table: &toml::value::Table, key: &str, place: &str) -> Result<usize, Error> {
    match table.get(key) {
        Some(Value::Integer(v)) if *v > 0 => Ok(*v as usize),
        Some(other) => Err(refuse(format!("{place}.{key} is {other}, not a positive whole number"))),
        None => Err(refuse(format!("{place} has no {key}"))),
    }
}

fn length(table: &toml::value::Table, key: &str, place: &str) -> Result<Nm, Error> {
    let value = number(table, key, place)?;
    crate::units::parse_length("sizing", value).map_err(|_| {
        refuse(format!("{place}.{key} = {value} is not a positive length on the 5 nm grid"))
    })
}

fn device(name: &str, table: &toml::value::Table, place: &str) -> Result<Device, Error> {
    let place = format!("{place}.{name}");
    let dev: Dev = table
        .get("dev")
        .and_then(Value::as_str)
        .ok_or_else(|| refuse(format!("{place} has no dev")))?
        .parse()?;
    let series = match table.get("series") {
        None => 1,
        Some(_) => count(table, "series", &place)?,
    };
    Ok(Device {
        dev,
        w: length(table, "w_um", &place)?,
        l: length(table, "l_um", &place)?,
        fingers: count(table, "fingers", &place)?,
        series,
    })
}

impl Sizing {
    pub fn parse(text: &str) -> Result<Sizing, Error> {
        let value: Value = toml::from_str(text).map_err(|err| refuse(format!("is not valid TOML ({err})")))?;
        let design = table(&value, "design")?;
        let cascodes = match design.get("cascodes").and_then(Value::as_str) {
            Some("plain") => Cascodes::Plain,
            Some("n") => Cascodes::Nmos,
            Some("np") => Cascodes::Both,
            other => return Err(refuse(format!("design.cascodes is {other:?}, not plain, n or np"))),
        };
        let group = |key: &str| -> Result<Vec<(String, Device)>, Error> {
            table(&value, key)?
                .iter()
                .map(|(name, entry)| {
                    let entry = entry.as_table().ok_or_else(|| refuse(format!("{key}.{name} is not a table")))?;
                    Ok((name.clone(), device(name, entry, key)?))
                })
                .collect()
        };
        let resistor = table(&value, "resistor")?
            .get("R")
            .and_then(Value::as_table)
            .ok_or_else(|| refuse("has no [resistor.R]"))?;
        let r_w = length(resistor, "w_um", "resistor.R")?;
        let r_l = length(resistor, "l_um", "resistor.R")?;
        let segments = match resistor.get("segments") {
            None => 1,
            Some(_) => count(resistor, "segments", "resistor.R")?,
        };
        let capacitor = table(&value, "capacitor")?
            .get("C")
            .and_then(Value::as_table)
            .ok_or_else(|| refuse("has no [capacitor.C]"))?;
        let sizing = Sizing {
            cascodes,
            iref_ua: number(design, "iref_ua", "design")?,
            ib_ua: number(design, "ib_ua", "design")?,
            icore_ua: number(design, "icore_ua", "design")?,
            devices: group("device")?,
            sink: group("sink")?,
            resistor: (r_w, r_l as f64 / r_w as f64, segments),
            capacitor: (count(capacitor, "units", "capacitor.C")?, length(capacitor, "unit_um", "capacitor.C")?),
            source: "the sizing text".into(),
        };
        Ok(sizing)
    }

    pub fn read(path: &Path) -> Result<Sizing, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::param("sizing", path.display(), format!("cannot be read ({err})")))?;
        let source = path.display().to_string();
        let mut sizing = Sizing::parse(&text).map_err(|err| from_file(err, &source))?;
        sizing.source = source;
        Ok(sizing)
    }

    fn device(&self, name: &str) -> Result<Device, Error> {
        self.devices
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, d)| *d)
            .ok_or_else(|| refuse(format!("has no [device.{name}]")))
    }

    fn sink_device(&self, name: &str) -> Result<Device, Error> {
        self.sink
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, d)| *d)
            .ok_or_else(|| refuse(format!("has no [sink.{name}]")))
    }
}

fn gcd(a: usize, b: usize) -> usize {
    if b == 0 {
        a
    } else {
        gcd(b, a % b)
    }
}

fn same_size(first: (&str, Device), second: (&str, Device)) -> Result<(), Error> {
    let (a, b) = (first.1, second.1);
    if a.dev != b.dev || a.w != b.w || a.l != b.l || a.series != 1 || b.series != 1 {
        return Err(refuse(format!(
            "{} and {} share a matched row, so they need the same device, W and L and no series chain",
            first.0, second.0
        )));
    }
    Ok(())
}

/// Rail rows of the block's mirrors, and the core pair's rows.
const SINK_RAIL_ROWS: usize = 10;
const PMIR_RAIL_ROWS: usize = 2;
const CORE_ROWS: usize = 2;
/// A series chain longer than this in all is folded into rows.
const LONG_CHAIN: Nm = 50_000;

/// The most rows, up to `wanted`, over which every rail device's two-finger units split evenly and
/// stay common-centroid: an odd row count above one holds at most one device with an odd share.
fn rail_rows(entries: &[u32], fingers: usize, wanted: usize) -> usize {
    let units: Vec<usize> = entries.iter().map(|e| *e as usize * fingers / 2).collect();
    (1..=wanted)
        .rev()
        .find(|rows| {
            let split = units.iter().all(|u| u % rows == 0);
            let odd = units.iter().filter(|u| (*u / rows) % 2 == 1).count();
            split && (*rows == 1 || rows % 2 == 0 || odd <= 1)
        })
        .unwrap_or(1)
}

/// A cell of the block and the nets its ports meet, in port order.
pub(crate) struct Part {
    pub(crate) instance: &'static str,
    pub(crate) drawn: Drawn,
    pub(crate) nets: Vec<&'static str>,
}

/// Cells of the block, each drawn by the library, and how the top level joins them.
pub(crate) fn parts(sizing: &Sizing) -> Result<Vec<Part>, Error> {
    let mut parts = Vec::new();
    let mut add = |instance: &'static str, drawn: Drawn, nets: Vec<&'static str>| {
        parts.push(Part { instance, drawn, nets });
    };

    // core pair, M2 K times M1 with its source on the resistor
    let (m1, m2) = (sizing.device("M1")?, sizing.device("M2")?);
    same_size(("M1", m1), ("M2", m2))?;
    if m1.fingers % 2 != 0 || m2.fingers % 4 != 0 {
        return Err(refuse("M1 needs an even finger count and M2 a multiple of four, for a centred row"));
    }
    // two rows, each a centred share of both devices, where the counts split; else one row
    let rows = if m1.fingers % 4 == 0 && m2.fingers % 8 == 0 { CORE_ROWS } else { 1 };
    let half = "B".repeat(m2.fingers / (4 * rows));
    let pattern = format!("{half}{}{half}", "A".repeat(m1.fingers / (2 * rows)));
    let core = Pair::new(m1.dev, m1.w, m1.l, m1.fingers, &pattern)
        .with_fingers_b(m2.fingers)
        .with_split_source()
        .with_rows(rows);
    let m2_drain = if sizing.cascodes == Cascodes::Plain { "pbias" } else { "d2" };
    add("Xcore", core.draw("bias_core")?, vec!["nbias", m2_drain, "nbias", "nbias", "VSS", "s2", "VSS"]);
    if sizing.cascodes != Cascodes::Plain {
        let m2c = sizing.device("M2c")?;
        let cell = Transistor::new(m2c.dev, m2c.w, m2c.l, m2c.fingers).with_series(m2c.series);
        add("Xm2c", cell.draw("bias_m2c")?, vec!["pbias", "vcas", "d2", "VSS"]);
    }

    // PMOS mirror: M4 the reference on pbias, M3, M5 and M6 its outputs
    let rails = ["M4", "M3", "M5", "M6"].map(|name| sizing.device(name).map(|d| (name, d)));
    let rails: Vec<(&str, Device)> = rails.into_iter().collect::<Result<_, _>>()?;
    for pair in rails.windows(2) {
        same_size(pair[0], pair[1])?;
    }
    let unit = rails.iter().map(|(_, d)| d.fingers).fold(0, gcd);
    let unit = if unit % 2 == 0 { unit } else { 2 * unit };
    let entries: Vec<u32> = rails
        .iter()
        .map(|(name, d)| {
            if d.fingers % unit != 0 {
                Err(refuse(format!("{name} has {} fingers, not a multiple of the mirror's unit of {unit}", d.fingers)))
            } else {
                Ok((d.fingers / unit) as u32)
            }
        })
        .collect::<Result<_, _>>()?;
    let m4 = rails[0].1;
    let ratio = Ratio::new(&entries);
    if sizing.cascodes == Cascodes::Both {
        let cascodes = ["M4c", "M3c", "M5c", "M6c"].map(|name| sizing.device(name).map(|d| (name, d)));
        let cascodes: Vec<(&str, Device)> = cascodes.into_iter().collect::<Result<_, _>>()?;
        for pair in cascodes.windows(2) {
            same_size(pair[0], pair[1])?;
        }
        let per_unit = cascodes[0].1.fingers / entries[0] as usize;
        for ((name, d), entry) in cascodes.iter().zip(&entries) {
            if d.fingers != per_unit * *entry as usize {
                return Err(refuse(format!(
                    "{name} has {} fingers; the cascodes must follow the rails' ratio {ratio}",
                    d.fingers
                )));
            }
        }
        let mpb = sizing.device("Mpb")?;
        let mirror = Mirror::wide_swing(m4.dev, ratio, m4.l)
            .with_w(m4.w)
            .with_fingers(unit)
            .with_rail_rows(rail_rows(&entries, unit, PMIR_RAIL_ROWS))
            .with_cascode(Size { w: cascodes[0].1.w, l: cascodes[0].1.l, fingers: per_unit })
            .with_bias_device(Size { w: mpb.w, l: mpb.l, fingers: mpb.fingers })
            .with_design_currents(sizing.icore_ua, 0.0);
        add("Xpmir", mirror.draw("bias_pmir")?, vec!["pbias", "vpc", "nbias", "iref", "vcas", "VDD", "VDD"]);
        let mnb = sizing.device("Mnb")?;
        let cell = Transistor::new(mnb.dev, mnb.w, mnb.l, mnb.fingers).with_series(mnb.series);
        add("Xmnb", cell.draw("bias_mnb")?, vec!["vpc", "nbias", "VSS", "VSS"]);
    } else {
        let mirror = Mirror::simple(m4.dev, ratio, m4.l)
            .with_w(m4.w)
            .with_fingers(unit)
            .with_design_currents(sizing.icore_ua, 0.0);
        add("Xpmir", mirror.draw("bias_pmir")?, vec!["pbias", "nbias", "iref", "vcas", "VDD", "VDD"]);
    }

    // start-up: MSU1 pulls x up, MSU2 pulls it down once nbias rises, MSU3 (and MSU4) pull while x is high
    let startup: [(&str, &'static str, &'static str, [&'static str; 4]); 4] = [
        ("MSU1", "Xmsu1", "bias_msu1", ["x", "VSS", "VDD", "VDD"]),
        ("MSU2", "Xmsu2", "bias_msu2", ["x", "nbias", "VSS", "VSS"]),
        ("MSU3", "Xmsu3", "bias_msu3", ["pbias", "x", "VSS", "VSS"]),
        ("MSU4", "Xmsu4", "bias_msu4", ["vpc", "x", "VSS", "VSS"]),
    ];
    for (name, instance, cell, nets) in startup {
        if name == "MSU4" && sizing.cascodes != Cascodes::Both {
            continue;
        }
        let d = sizing.device(name)?;
        // a long chain is folded one link a row, so it is no wider than the mirrors
        let rows = if d.series > 1 && d.l * d.series as Nm > LONG_CHAIN { d.fingers * d.series } else { 1 };
        let drawn = Transistor::new(d.dev, d.w, d.l, d.fingers).with_series(d.series).with_rows(rows).draw(cell)?;
        add(instance, drawn, nets.to_vec());
    }

    // sink mirror, fed at iref and at vcas (ib) by M5 and M6
    let (s1, s2, s3, s4, sws) = (
        sizing.sink_device("M1")?,
        sizing.sink_device("M2")?,
        sizing.sink_device("M3")?,
        sizing.sink_device("M4")?,
        sizing.sink_device("MWS")?,
    );
    same_size(("sink M1", s1), ("sink M2", s2))?;
    same_size(("sink M3", s3), ("sink M4", s4))?;
    if s1.fingers != s2.fingers || s3.fingers != s4.fingers {
        return Err(refuse("the sink mirror is 1:1:1:1:1, so M1 and M2, and M3 and M4, need equal finger counts"));
    }
    let sink = Mirror::wide_swing(s1.dev, Ratio::new(&[1, 1, 1, 1, 1]), s1.l)
        .with_w(s1.w)
        .with_fingers(s1.fingers)
        .with_rail_rows(rail_rows(&[1, 1, 1, 1, 1], s1.fingers, SINK_RAIL_ROWS))
        .with_cascode(Size { w: s3.w, l: s3.l, fingers: s3.fingers })
        .with_bias_device(Size { w: sws.w, l: sws.l, fingers: sws.fingers })
        .with_design_currents(sizing.iref_ua, sizing.ib_ua);
    add("Xsink", sink.draw("bias_sink")?, vec!["iref", "vcas", "out1", "out2", "out3", "out4", "VSS", "VSS"]);

    // passives
    let (r_w, squares, segments) = sizing.resistor;
    let resistor = ResArray::new(Dev::ResXhighPo, squares, segments).with_w(r_w);
    add("Xr", resistor.draw("bias_r")?, vec!["s2", "VSS", "VSS"]);
    let (units, unit_side) = sizing.capacitor;
    let cap = CapArray::new(Dev::CapMimM3_1, units).with_unit(unit_side);
    add("Xc", cap.draw("bias_c")?, vec!["pbias", "VDD"]);
    Ok(parts)
}

/// The block's netlist: every cell's subcircuit, then the top level.
pub fn netlist(sizing: &Sizing) -> Result<String, Error> {
    netlist_of(sizing, &parts(sizing)?)
}

fn netlist_of(sizing: &Sizing, parts: &[Part]) -> Result<String, Error> {
    let mut text = String::from("* bias: constant-gm reference (K = 4) with four 5 uA wide-swing sinks, written by tonmir\n");
    text.push_str(&format!("* from {}; the schematic of the block, each part a cell of the library\n\n", sizing.source));
    for part in parts {
        text.push_str(&crate::write::spice::text(&part.drawn.netlist));
        text.push('\n');
    }
    let mut top = Subckt::new("bias", &PORTS);
    top.notes.push("nbias, pbias, vcas and iref are the labelled nets of the block".into());
    for part in parts {
        if part.nets.len() != part.drawn.netlist.ports.len() {
            return Err(Error::Io(format!(
                "{} has {} ports but is joined to {} nets",
                part.drawn.netlist.name,
                part.drawn.netlist.ports.len(),
                part.nets.len()
            )));
        }
        top.instances.push(Instance {
            name: part.instance.to_string(),
            nets: part.nets.iter().map(|n| n.to_string()).collect(),
            model: part.drawn.netlist.name.clone(),
            params: Vec::new(),
        });
    }
    text.push_str(&crate::write::spice::text(&top));
    Ok(text)
}

/// The block's four views: its layout, LEF, netlist and intent.
pub fn draw(sizing: &Sizing) -> Result<(crate::geom::Cell, String, serde_json::Value), Error> {
    let parts = parts(sizing)?;
    let text = netlist_of(sizing, &parts)?;
    let (cell, intent) = super::bias_layout::draw(&parts)?;
    Ok((cell, text, intent))
}

/// Writes bias.gds, bias.lef, bias.spice and bias.intent.json into `out`, or nothing when the
/// sizing is refused or the layout cannot be drawn.
pub fn write(sizing_path: &Path, out: &Path) -> Result<(), Error> {
    let sizing = Sizing::read(sizing_path)?;
    let (cell, text, intent) = draw(&sizing).map_err(|err| from_file(err, &sizing.source))?;
    std::fs::create_dir_all(out)?;
    let staging = out.join(format!(".bias.tmp{}", std::process::id()));
    if staging.exists() {
        std::fs::remove_dir_all(&staging)?;
    }
    std::fs::create_dir(&staging)?;
    let written = (|| -> Result<(), Error> {
        crate::write::gds::write(&cell, &staging.join("bias.gds"))?;
        crate::write::lef::write(&cell, &staging.join("bias.lef"))?;
        std::fs::write(staging.join("bias.spice"), &text)?;
        let intent = serde_json::to_string_pretty(&intent).map_err(|e| Error::Io(e.to_string()))?;
        std::fs::write(staging.join("bias.intent.json"), intent + "\n")?;
        for name in ["bias.gds", "bias.lef", "bias.spice", "bias.intent.json"] {
            std::fs::rename(staging.join(name), out.join(name))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&staging);
    written
}

#[cfg(test)]
mod tests {
    use super::*;

    const SIZING: &str = include_str!("../../tests/cases/bias_sizing.toml");

    #[test]
    fn block_joins_every_part() {
        let sizing = Sizing::parse(SIZING).unwrap();
        let text = netlist(&sizing).unwrap();
        assert!(text.contains(".subckt bias VDD VSS out1 out2 out3 out4\n"), "{text}");
        for cell in ["bias_core", "bias_m2c", "bias_pmir", "bias_mnb", "bias_msu1", "bias_sink", "bias_r", "bias_c"] {
            assert!(text.contains(&format!(".subckt {cell} ")), "{cell}");
        }
        assert!(text.contains("Xsink iref vcas out1 out2 out3 out4 VSS VSS bias_sink"), "{text}");
        assert!(text.contains("Xm2c pbias vcas d2 VSS bias_m2c"), "{text}");
        assert!(!text.to_lowercase().contains(" m="), "{text}");
    }

    #[test]
    fn block_layout_places_every_part_once() {
        let sizing = Sizing::parse(SIZING).unwrap();
        let (cell, text, intent) = draw(&sizing).unwrap();
        let placed: Vec<&str> = intent["instances"].as_array().unwrap().iter().map(|i| i["cell"].as_str().unwrap()).collect();
        for part in parts(&sizing).unwrap() {
            assert_eq!(placed.iter().filter(|c| **c == part.drawn.cell.name).count(), 1, "{}", part.drawn.cell.name);
            assert!(text.contains(&format!(".subckt {} ", part.drawn.cell.name)));
        }
        assert_eq!(cell.instances.len(), placed.len());
        assert_eq!(intent["rings"].as_array().unwrap().len(), 2);
    }

    #[test]
    fn block_pins_sit_on_its_lower_edge_and_probes_are_labelled() {
        let sizing = Sizing::parse(SIZING).unwrap();
        let (cell, _, _) = draw(&sizing).unwrap();
        let bottom = cell.flat().bbox().unwrap().y0;
        let mut pins: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        assert_eq!(pins, ["VDD", "VSS", "out1", "out2", "out3", "out4"]);
        for pin in &cell.ports {
            assert_eq!(pin.rect.y0, bottom, "{}", pin.name);
        }
        let labels: Vec<&str> = cell.labels.iter().map(|l| l.name.as_str()).collect();
        assert_eq!(labels, ["nbias", "pbias", "vcas", "iref", "vpc"]);
    }

    #[test]
    fn block_metal_of_two_nets_never_touches() {
        let sizing = Sizing::parse(SIZING).unwrap();
        let (cell, _, _) = draw(&sizing).unwrap();
        use crate::tech::sky130::{MET1, MET2, MET3, MET4};
        assert!(cell.net_clashes(&[MET1, MET2, MET3, MET4]).is_empty());
        // met2 bands of different nets keep met2.2 apart
        let bands: Vec<_> = cell.on(MET2).filter(|s| s.net.is_some()).collect();
        for (i, a) in bands.iter().enumerate() {
            for b in &bands[i + 1..] {
                if a.net != b.net {
                    let gap_x = (b.rect.x0 - a.rect.x1).max(a.rect.x0 - b.rect.x1);
                    let gap_y = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1);
                    assert!(gap_x >= 140 || gap_y >= 140, "{a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn rail_rows_fall_back_to_a_count_the_mirror_draws() {
        // the sink: ten units a device split over ten rows, one odd unit each, an even count
        assert_eq!(rail_rows(&[1, 1, 1, 1, 1], 20, 10), 10);
        // five units a device: five rows would leave five devices with an odd share
        assert_eq!(rail_rows(&[1, 1, 1, 1, 1], 10, 5), 1);
        // the PMOS mirror 2:2:4:1 at four fingers a unit
        assert_eq!(rail_rows(&[2, 2, 4, 1], 4, 2), 2);
        // three units a device over three rows would centre five odd shares; one row is refused too
        assert_eq!(rail_rows(&[1, 1, 1, 1, 1], 6, 3), 1);
    }

    #[test]
    fn garbled_and_incomplete_sizing_is_refused() {
        assert!(Sizing::parse("this is not toml [").is_err());
        assert!(Sizing::parse("").is_err());
        let without_m2 = SIZING.replace("[device.M2]", "[device.M2x]");
        assert!(netlist(&Sizing::parse(&without_m2).unwrap()).unwrap_err().to_string().contains("device.M2"));
        let bad_dev = SIZING.replacen("dev = \"nfet_01v8\"", "dev = \"nokit\"", 1);
        assert!(Sizing::parse(&bad_dev).is_err());
        let off_grid = SIZING.replacen("w_um = 2\n", "w_um = 2.001\n", 1);
        assert!(Sizing::parse(&off_grid).is_err());
    }
}
