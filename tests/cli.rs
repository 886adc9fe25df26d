use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn tonmir(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tonmir"))
        .args(args)
        .output()
        .expect("tonmir runs")
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn pair_args<'a>(dev: &'a str, l: &'a str, pattern: &'a str, out: &'a str) -> Vec<&'a str> {
    vec![
        "pair", "--dev", dev, "--w", "2", "--l", l, "--fingers", "4", "--pattern", pattern, "--dummies", "1",
        "--out", out,
    ]
}

/// Nothing at all in the folder, hidden staging folders included.
fn is_empty(dir: &Path) -> bool {
    std::fs::read_dir(dir).unwrap().next().is_none()
}

#[test]
fn writes_four_views_named_after_the_folder() {
    let dir = scratch("views");
    let out = dir.join("pair_n");
    let status = tonmir(&pair_args("nfet_01v8", "1", "ABBA", out.to_str().unwrap()));
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
    for ext in ["gds", "lef", "spice", "intent.json"] {
        assert!(out.join(format!("pair_n.{ext}")).is_file(), "pair_n.{ext}");
    }
    let spice = std::fs::read_to_string(out.join("pair_n.spice")).unwrap();
    assert!(spice.contains(".subckt pair_n DA DB GA GB S B"), "{spice}");
    assert!(!spice.to_lowercase().contains(" m="), "{spice}");
    let lef = std::fs::read_to_string(out.join("pair_n.lef")).unwrap();
    for pin in ["DA", "DB", "GA", "GB", "S", "B"] {
        assert!(lef.lines().any(|line| line.trim() == format!("PIN {pin}")), "{pin}");
    }
    let intent: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("pair_n.intent.json")).unwrap()).unwrap();
    assert_eq!(intent["groups"][0]["dummies"], 1);
    assert!(dir.read_dir().unwrap().all(|e| !e.unwrap().file_name().to_string_lossy().starts_with('.')));
}

#[test]
fn rerun_replaces_the_views() {
    let dir = scratch("rerun");
    let out = dir.join("pair_p");
    let out = out.to_str().unwrap();
    assert!(tonmir(&pair_args("pfet_01v8", "1", "ABBA", out)).status.success());
    let first = std::fs::read(dir.join("pair_p/pair_p.gds")).unwrap();
    assert!(tonmir(&pair_args("pfet_01v8", "1", "ABAB", out)).status.success());
    let second = std::fs::read(dir.join("pair_p/pair_p.gds")).unwrap();
    assert_ne!(first, second);
    assert_eq!(dir.read_dir().unwrap().count(), 1);
}

#[test]
fn same_input_same_bytes() {
    let dir = scratch("repeat");
    let a = dir.join("a/pair_n");
    let b = dir.join("b/pair_n");
    for out in [&a, &b] {
        assert!(tonmir(&pair_args("nfet_01v8", "1", "ABBA", out.to_str().unwrap())).status.success());
    }
    for ext in ["gds", "lef", "spice", "intent.json"] {
        let name = format!("pair_n.{ext}");
        assert_eq!(std::fs::read(a.join(&name)).unwrap(), std::fs::read(b.join(&name)).unwrap(), "{name}");
    }
}

#[test]
fn refused_runs_exit_2_and_write_nothing() {
    let cases: [(&str, &str, &str, &str); 7] = [
        ("nfet_01v8", "0.295", "ABBA", "l = 0.295"),
        ("pfet_01v8_lvt", "0.345", "ABBA", "l = 0.345"),
        ("nokit_fet", "1", "ABBA", "nokit_fet"),
        ("nfet_01v8", "1", "ABCA", "pattern"),
        ("nfet_01v8", "1", "ABB", "pattern"),
        ("nfet_01v8", "1", "AAAA", "pattern"),
        ("nfet_01v8", "0.2951", "ABBA", "grid"),
    ];
    for (index, (dev, l, pattern, says)) in cases.iter().enumerate() {
        let dir = scratch(&format!("refused{index}"));
        let out = dir.join("cell");
        let output = tonmir(&pair_args(dev, l, pattern, out.to_str().unwrap()));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{dev} {l} {pattern}: {stderr}");
        assert!(stderr.contains(says), "{says} in {stderr}");
        assert!(is_empty(&dir), "{dev} {l} {pattern} left files behind");
    }
}

#[test]
fn accepted_just_inside_the_limits() {
    for (dev, l) in [("nfet_01v8", "0.3"), ("pfet_01v8_lvt", "0.35")] {
        let dir = scratch(&format!("inside_{dev}"));
        let out = dir.join("cell");
        let output = tonmir(&pair_args(dev, l, "ABAB", out.to_str().unwrap()));
        assert!(output.status.success(), "{dev} {l}: {}", String::from_utf8_lossy(&output.stderr));
    }
}

#[test]
fn odd_fingers_and_bad_names_are_refused() {
    let dir = scratch("odd");
    let out = dir.join("cell");
    let output = tonmir(&[
        "pair", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--fingers", "3", "--pattern", "AB", "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("fingers"));
    let bad = dir.join("9cell");
    let output = tonmir(&pair_args("nfet_01v8", "1", "ABBA", bad.to_str().unwrap()));
    assert_eq!(output.status.code(), Some(2));
    assert!(is_empty(&dir));
}

#[test]
fn negative_and_zero_lengths_get_our_message() {
    let cases: [(&str, &str, &str); 4] =
        [("--w", "-2", "w = -2"), ("--w", "0", "w = 0"), ("--l", "-1", "l = -1"), ("--w", "-0.5", "w = -0.5")];
    for (index, (flag, value, says)) in cases.iter().enumerate() {
        let dir = scratch(&format!("nonpositive{index}"));
        let out = dir.join("cell");
        let mut args = pair_args("nfet_01v8", "1", "ABBA", out.to_str().unwrap());
        let at = args.iter().position(|a| a == flag).unwrap() + 1;
        args[at] = value;
        let output = tonmir(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{flag} {value}: {stderr}");
        assert!(stderr.contains(says) && stderr.contains("positive"), "{says} in {stderr}");
        assert!(!stderr.contains("unexpected argument"), "{stderr}");
        assert!(is_empty(&dir), "{flag} {value} left files behind");
    }
}

#[test]
fn garbled_arguments_exit_2() {
    let dir = scratch("garbled");
    let out = dir.join("cell");
    let output = tonmir(&[
        "pair", "--dev", "nfet_01v8", "--w", "two", "--l", "1", "--fingers", "4", "--pattern", "ABBA", "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(is_empty(&dir));
}

#[test]
fn unwritable_folder_fails_and_leaves_nothing() {
    let dir = scratch("unwritable");
    let blocker = dir.join("plain_file");
    std::fs::write(&blocker, "not a folder").unwrap();
    let out = blocker.join("pair_n");
    let output = tonmir(&pair_args("nfet_01v8", "1", "ABBA", out.to_str().unwrap()));
    assert_eq!(output.status.code(), Some(1), "{}", String::from_utf8_lossy(&output.stderr));
    let names: Vec<String> = dir.read_dir().unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into()).collect();
    assert_eq!(names, ["plain_file"]);
}

fn mirror_args<'a>(kind: &'a str, dev: &'a str, ratio: &'a str, out: &'a str) -> Vec<&'a str> {
    vec!["mirror", "--kind", kind, "--dev", dev, "--ratio", ratio, "--l", "1", "--dummies", "1", "--out", out]
}

#[test]
fn mirror_writes_its_ports() {
    let dir = scratch("mirror");
    for (kind, dev, ports) in [
        ("wide-swing", "nfet_01v8", "iref ib out1 out2 out3 out4 VSS B"),
        ("wide-swing", "pfet_01v8", "iref ib out1 out2 out3 out4 VDD B"),
        ("cascode", "nfet_01v8", "iref out1 out2 out3 out4 VSS B"),
        ("simple", "pfet_01v8", "iref out1 out2 out3 out4 VDD B"),
    ] {
        let out = dir.join(format!("m_{}_{dev}", kind.replace('-', "_")));
        let output = tonmir(&mirror_args(kind, dev, "1:1:1:1:1", out.to_str().unwrap()));
        assert!(output.status.success(), "{kind} {dev}: {}", String::from_utf8_lossy(&output.stderr));
        let name = out.file_name().unwrap().to_string_lossy().to_string();
        let spice = std::fs::read_to_string(out.join(format!("{name}.spice"))).unwrap();
        assert!(spice.contains(&format!(".subckt {name} {ports}\n")), "{spice}");
        assert!(!spice.to_lowercase().contains(" m="), "{spice}");
        let lef = std::fs::read_to_string(out.join(format!("{name}.lef"))).unwrap();
        for pin in ports.split(' ') {
            assert!(lef.lines().any(|line| line.trim() == format!("PIN {pin}")), "{pin}");
        }
        assert!(lef.contains("LAYER met3"), "{lef}");
    }
}

#[test]
fn mirror_refusals_exit_2_and_write_nothing() {
    let cases: [(&str, &str, &str, &str); 9] = [
        ("wide-swing", "nfet_01v8", "0:1", "entry 1 is 0"),
        ("wide-swing", "nfet_01v8", "1:17", "entry 2 is 17"),
        ("simple", "nfet_01v8", "1", "at least one output"),
        ("simple", "nfet_01v8", "1:x", "not a whole number"),
        ("simple", "nfet_01v8", "1:1.5", "not a whole number"),
        ("simple", "nfet_01v8", "", "not a whole number"),
        ("folded", "nfet_01v8", "1:1", "kind = folded"),
        ("simple", "nokit", "1:1", "nokit"),
        ("simple", "res_xhigh_po", "1:1", "MOS device"),
    ];
    for (index, (kind, dev, ratio, says)) in cases.iter().enumerate() {
        let dir = scratch(&format!("mirror_refused{index}"));
        let out = dir.join("cell");
        let output = tonmir(&mirror_args(kind, dev, ratio, out.to_str().unwrap()));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{kind} {dev} {ratio}: {stderr}");
        assert!(stderr.contains(says), "{says} in {stderr}");
        assert!(is_empty(&dir), "{kind} {ratio} left files behind");
    }
    let dir = scratch("mirror_dummies");
    let out = dir.join("cell");
    let mut args = mirror_args("simple", "nfet_01v8", "1:1", out.to_str().unwrap());
    let at = args.iter().position(|a| *a == "--dummies").unwrap() + 1;
    args[at] = "5";
    assert_eq!(tonmir(&args).status.code(), Some(2));
    assert!(is_empty(&dir));
}

#[test]
fn mirror_rails_over_two_rows() {
    let dir = scratch("mirror_rail_rows");
    let out = dir.join("mir_ws_fold");
    let mut args = mirror_args("wide-swing", "nfet_01v8", "1:1:1:1:1", out.to_str().unwrap());
    args.extend(["--rail-rows", "2"]);
    let output = tonmir(&args);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let intent: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("mir_ws_fold.intent.json")).unwrap()).unwrap();
    assert_eq!(intent["groups"][0]["name"], "rail");
    assert_eq!(intent["groups"][0]["rows"].as_array().unwrap().len(), 2);
    let spice = std::fs::read_to_string(out.join("mir_ws_fold.spice")).unwrap();
    assert!(spice.contains(".subckt mir_ws_fold iref ib out1 out2 out3 out4 VSS B\n"), "{spice}");

    for (value, says) in [("3", "rail_rows = 3"), ("0", "rail_rows = 0"), ("two", "--rail-rows"), ("-1", "--rail-rows")] {
        let dir = scratch(&format!("mirror_rail_rows_{value}"));
        let out = dir.join("cell");
        let mut args = mirror_args("wide-swing", "nfet_01v8", "1:1:1:1:1", out.to_str().unwrap());
        args.extend(["--rail-rows", value]);
        let output = tonmir(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{value}: {stderr}");
        assert!(stderr.contains(says), "{says} in {stderr}");
        assert!(is_empty(&dir), "--rail-rows {value} left files behind");
    }
}

#[test]
fn two_row_pair() {
    let dir = scratch("two_rows");
    let out = dir.join("pair_n2");
    let output = tonmir(&[
        "pair", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--fingers", "8", "--pattern", "ABBA", "--rows", "2",
        "--out", out.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let intent: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("pair_n2.intent.json")).unwrap()).unwrap();
    assert_eq!(intent["groups"][0]["rows"].as_array().unwrap().len(), 2);
    let bad = dir.join("bad");
    let output = tonmir(&[
        "pair", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--fingers", "6", "--pattern", "ABA", "--rows", "2",
        "--out", bad.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(!bad.exists());
}

#[test]
fn res_and_cap_write_their_ports() {
    let dir = scratch("passives");
    let res = dir.join("rbeta");
    let output = tonmir(&[
        "res", "--dev", "res_xhigh_po", "--squares", "20", "--segments", "4", "--dummies", "2", "--out",
        res.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let spice = std::fs::read_to_string(res.join("rbeta.spice")).unwrap();
    assert!(spice.contains(".subckt rbeta r0 r1 B\n"), "{spice}");
    assert!(spice.contains("sky130_fd_pr__res_xhigh_po_0p35 L=1.75"), "{spice}");
    let cap = dir.join("cdec");
    let output = tonmir(&["cap", "--dev", "cap_mim_m3_1", "--units", "4", "--out", cap.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let spice = std::fs::read_to_string(cap.join("cdec.spice")).unwrap();
    assert!(spice.contains(".subckt cdec top bot\n"), "{spice}");
    assert_eq!(spice.matches("sky130_fd_pr__cap_mim_m3_1 W=11 L=11").count(), 4, "{spice}");
    let lef = std::fs::read_to_string(cap.join("cdec.lef")).unwrap();
    assert!(lef.contains("LAYER met4") && lef.contains("LAYER met3"), "{lef}");
}

#[test]
fn res_and_cap_refusals_exit_2_and_write_nothing() {
    let res = |extra: &[&'static str]| -> Vec<&'static str> {
        let mut args = vec!["res", "--dev", "res_xhigh_po", "--squares", "20", "--segments", "4"];
        args.extend_from_slice(extra);
        args
    };
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (res(&["--w", "0.4"]), "0.35, 0.69, 1.41, 2.85, 5.73"),
        (vec!["res", "--dev", "res_xhigh_po", "--squares", "20", "--segments", "3"], "off the 5 nm grid"),
        (vec!["res", "--dev", "res_xhigh_po", "--squares", "4", "--segments", "4"], "segments must be"),
        (vec!["res", "--dev", "res_xhigh_po", "--squares", "-20", "--segments", "4"], "positive"),
        (vec!["res", "--dev", "nfet_01v8", "--squares", "20", "--segments", "4"], "res_xhigh_po"),
        (vec!["res", "--dev", "nokit", "--squares", "20", "--segments", "4"], "nokit"),
        (res(&["--dummies", "5"]), "dummy segments"),
        (vec!["cap", "--dev", "cap_mim_m3_1", "--units", "0"], "units"),
        (vec!["cap", "--dev", "cap_mim_m3_1", "--units", "4", "--unit", "1.995"], "unit = 1.995"),
        (vec!["cap", "--dev", "cap_mim_m3_1", "--units", "4", "--unit", "30.005"], "unit = 30.005"),
        (vec!["cap", "--dev", "res_xhigh_po", "--units", "4"], "cap_mim_m3_1"),
    ];
    for (index, (args, says)) in cases.iter().enumerate() {
        let dir = scratch(&format!("passive_refused{index}"));
        let out = dir.join("cell");
        let mut args = args.clone();
        args.extend_from_slice(&["--out", out.to_str().unwrap()]);
        let output = tonmir(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{args:?}: {stderr}");
        assert!(stderr.contains(says), "{says} in {stderr}");
        assert!(is_empty(&dir), "{args:?} left files behind");
    }
    let dir = scratch("passive_garbled");
    let out = dir.join("cell");
    let output = tonmir(&["res", "--dev", "res_xhigh_po", "--squares", "many", "--segments", "4", "--out", out.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(2));
    assert!(is_empty(&dir));
}

#[test]
fn off_grid_squares_offer_their_neighbours() {
    let dir = scratch("res_off_grid");
    let out = dir.join("cell");
    let run = |squares: &str| {
        tonmir(&[
            "res", "--dev", "res_xhigh_po", "--squares", squares, "--segments", "8", "--w", "1.41", "--out",
            out.to_str().unwrap(),
        ])
    };

    let output = run("56.2553");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("would each be 9914.996625 nm long, off the 5 nm grid"), "{stderr}");
    assert!(is_empty(&dir));

    // each offered value draws the cell
    let words: Vec<&str> = stderr.split_whitespace().collect();
    let offered: Vec<&str> = words.windows(2).filter(|pair| pair[1].starts_with('(')).map(|pair| pair[0]).collect();
    assert_eq!(offered, ["56.22695035", "56.25531915"], "{stderr}");
    for squares in offered {
        let output = run(squares);
        assert!(output.status.success(), "{squares}: {}", String::from_utf8_lossy(&output.stderr));
    }
}

#[test]
fn bias_netlist_from_sizing() {
    let dir = scratch("bias");
    let out = dir.join("bias");
    let sizing = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/bias_sizing.toml");
    let output = tonmir(&["bias", "--sizing", sizing, "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.join("bias.spice")).unwrap();
    assert!(text.contains(".subckt bias VDD VSS out1 out2 out3 out4\n"), "{text}");

    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "[design\ncascodes = ").unwrap();
    for (index, path) in [garbled.to_str().unwrap(), dir.join("missing.toml").to_str().unwrap()].iter().enumerate() {
        let out = dir.join(format!("refused{index}"));
        let output = tonmir(&["bias", "--sizing", path, "--out", out.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{stderr}");
        assert!(stderr.contains(path), "the message names the file given: {stderr}");
        assert!(!out.exists());
    }
}

#[test]
fn ring_around_a_drawn_mirror() {
    let dir = scratch("ring");
    let inner = dir.join("mir_ws");
    assert!(tonmir(&mirror_args("wide-swing", "nfet_01v8", "1:1:1:1:1", inner.to_str().unwrap())).status.success());
    let out = dir.join("mir_ws_ring");
    let run = tonmir(&["ring", "--kind", "ptap", "--around", inner.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let spice = std::fs::read_to_string(out.join("mir_ws_ring.spice")).unwrap();
    assert!(spice.contains(".subckt mir_ws_ring iref ib out1 out2 out3 out4 VSS B\n"), "{spice}");
    let inner_spice = std::fs::read_to_string(inner.join("mir_ws.spice")).unwrap();
    let devices = |text: &str| text.lines().filter(|l| l.starts_with('X')).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(devices(&spice), devices(&inner_spice));
    let intent: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("mir_ws_ring.intent.json")).unwrap()).unwrap();
    assert_eq!(intent["rings"][0]["kind"], "ptap");
    assert_eq!(intent["rings"][0]["net"], "B");
}

#[test]
fn ring_refusals_exit_2_and_write_nothing() {
    let dir = scratch("ring_refused");
    let good = dir.join("inputs").join("pair_n");
    assert!(tonmir(&pair_args("nfet_01v8", "1", "ABBA", good.to_str().unwrap())).status.success());
    let out_dir = dir.join("out");
    std::fs::create_dir_all(&out_dir).unwrap();
    let out = out_dir.join("ring");
    let out = out.to_str().unwrap();

    // an empty folder, and copies of the good one with one view garbled or missing
    let empty = dir.join("inputs").join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let variant = |name: &str, file: &str, bytes: Option<&[u8]>| -> PathBuf {
        let folder = dir.join(name).join("pair_n");
        std::fs::create_dir_all(&folder).unwrap();
        for entry in std::fs::read_dir(&good).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
        }
        match bytes {
            Some(bytes) => std::fs::write(folder.join(file), bytes).unwrap(),
            None => std::fs::remove_file(folder.join(file)).unwrap(),
        }
        folder
    };
    let garbled_gds = variant("garbled_gds", "pair_n.gds", Some(b"\x00\x06\x00\x02garbage"));
    let empty_gds = variant("empty_gds", "pair_n.gds", Some(b""));
    let no_lef = variant("no_lef", "pair_n.lef", None);
    let garbled_spice = variant("garbled_spice", "pair_n.spice", Some(b".subckt pair_n DA\n"));
    let garbled_intent = variant("garbled_intent", "pair_n.intent.json", Some(b"{\"cell\": "));
    let missing = dir.join("inputs").join("nothing_here");
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["--kind", "ptap", "--around", missing.to_str().unwrap()], "no such folder"),
        (vec!["--kind", "ptap", "--around", empty.to_str().unwrap()], "empty.gds is missing"),
        (vec!["--kind", "ptap", "--around", garbled_gds.to_str().unwrap()], "pair_n.gds"),
        (vec!["--kind", "ptap", "--around", empty_gds.to_str().unwrap()], "pair_n.gds is empty"),
        (vec!["--kind", "ptap", "--around", no_lef.to_str().unwrap()], "pair_n.lef is missing"),
        (vec!["--kind", "ptap", "--around", garbled_spice.to_str().unwrap()], ".ends is missing"),
        (vec!["--kind", "ptap", "--around", garbled_intent.to_str().unwrap()], "pair_n.intent.json"),
        (vec!["--kind", "nokit", "--around", good.to_str().unwrap()], "ptap or ntap"),
        (vec!["--kind", "ntap", "--around", good.to_str().unwrap()], "outside the inner n-wells"),
        (vec!["--kind", "ptap", "--net", "VSUB", "--around", good.to_str().unwrap()], "one net"),
    ];
    for (args, says) in cases {
        let mut all = vec!["ring"];
        all.extend(args.iter().copied());
        all.extend(["--out", out]);
        let run = tonmir(&all);
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert_eq!(run.status.code(), Some(2), "{args:?}: {stderr}");
        assert!(stderr.contains(says), "{args:?}: {stderr}");
        assert!(is_empty(&out_dir), "{args:?} wrote something");
    }
}
