#!/usr/bin/env python3
"""Checks the gm/Id tables and sizing/bias.toml against ngspice, and the sizing script's own rules."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import crosscheck  # noqa: E402
import gmid  # noqa: E402
import netlist  # noqa: E402
import size_bias  # noqa: E402
import tables  # noqa: E402

RUNS = os.path.join(ROOT, "build", "tests", "sizing")
SIZE_BIAS = os.path.join(ROOT, "sizing", "size_bias.py")

# points off the table's grid, so the interpolation is part of what is checked
GM_ID_POINT = {"device": "nfet_01v8", "l": 1.0, "vgs": 0.615, "vds": 0.62}
LAMBDA_POINT = {"device": "pfet_01v8", "l": 4.0, "vgs": 1.08, "vds": 0.4}
LAMBDA_STEP_V = 0.01
# an MSU2 this wide lets the start-up go under the floor
WIDE_MSU2_UM = 20.0


def header(library, title):
    return [f"* {title}", f".lib {library} tt", ".temp 27", ".options gmin=1e-15 abstol=1e-15 reltol=1e-6"]


def one_device(point, sign):
    """One finger as the tables have it, source and bulk at 0 V; a pfet takes negative voltages."""
    model = f"sky130_fd_pr__{point['device']}"
    return [
        f"XM d g 0 0 {model} W={gmid.FINGER_W:g} L={point['l']:g}",
        f"Vg g 0 {sign * point['vgs']:g}",
        f"Vd d 0 {sign * point['vds']:g}",
    ]


def gm_id_run(library, folder):
    """gm/Id of one 2 um finger at one bias, from the BSIM quantities of a direct operating point."""
    point = GM_ID_POINT
    device = f"m.xm.msky130_fd_pr__{point['device']}"
    lines = header(library, "gm/Id of one finger") + one_device(point, 1)
    lines += [
        ".control",
        "op",
        f"let gm_id = @{device}[gm] / @{device}[id]",
        'echo "gm_id = $&gm_id"',
        "quit",
        ".endc",
        ".end",
    ]
    return netlist.figures(netlist.run(folder, "\n".join(lines) + "\n"), ["gm_id"])["gm_id"]


def lambda_run(library, folder):
    """gds/Id of one finger from the slope of a drain sweep across the point."""
    point = LAMBDA_POINT
    sign = -1 if point["device"].startswith("p") else 1
    lines = header(library, "drain sweep of one finger") + one_device(point, sign)
    low = sign * (point["vds"] - LAMBDA_STEP_V)
    high = sign * (point["vds"] + LAMBDA_STEP_V)
    lines += [
        ".control",
        f"dc vd {low:g} {high:g} {sign * LAMBDA_STEP_V:g}",
        "let id = abs(i(vd))",
        f"let lambda = (id[2] - id[0]) / ({2 * LAMBDA_STEP_V:g} * id[1])",
        'echo "lambda = $&lambda"',
        "quit",
        ".endc",
        ".end",
    ]
    return netlist.figures(netlist.run(folder, "\n".join(lines) + "\n"), ["lambda"])["lambda"]


def core_run(library, design, prediction, folder):
    """The core alone with its cascode gates held at the predicted vcas (and vpc); current through R."""
    lines = header(library, f"core of {design.name} at tt")
    lines += netlist.core_lines(design, resistor_low="rlow")
    lines += ["Vr rlow 0 0", "Vdd vdd 0 1.8", f"Vcas vcas 0 {prediction['vcas_v_tt']:.4f}"]
    if design.cascodes == "np":
        lines.append(f"Vpc vpc 0 {prediction['vpc_v_tt']:.4f}")
    # land on the operating point, not the zero-current state
    lines.append(f".nodeset v(nbias)={prediction['nbias_v_tt']:.4f} v(pbias)={prediction['pbias_v_tt']:.4f}")
    lines += [
        ".control",
        "op",
        "let icore = i(vr) * 1e6",
        'echo "icore_ua = $&icore"',
        "quit",
        ".endc",
        ".end",
    ]
    return netlist.figures(netlist.run(folder, "\n".join(lines) + "\n"), ["icore_ua"])["icore_ua"]


def run_size_bias(folder, tables_folder):
    result = subprocess.run(
        [sys.executable, SIZE_BIAS, "--tables", tables_folder, "--out", os.path.join(folder, "bias.toml")],
        capture_output=True, text=True, timeout=600,
    )
    return result.returncode, result.stdout + result.stderr


def main():
    failures = []
    shutil.rmtree(RUNS, ignore_errors=True)
    os.makedirs(RUNS)

    passed = []

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        (passed if condition else failures).append(name)

    try:
        library = netlist.kit_library()
        lock = size_bias.read_lock()
        kit = size_bias.Kit(lock.corners)
        design, prediction = size_bias.load_design()
    except (netlist.RunError, size_bias.SizingError, tables.TableError) as err:
        expect("setup", False, str(err))
        print("sizing: 0 passed, 1 failed")
        return 1
    tt = next(c for c in lock.corners if c.name == "tt")

    # a fresh sizing runs beside the other checks, on the second core
    fresh_folder = os.path.join(RUNS, "fresh")
    os.makedirs(fresh_folder)
    fresh_run = subprocess.Popen(
        [sys.executable, SIZE_BIAS, "--out", os.path.join(fresh_folder, "bias.toml")],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )

    # table against a direct operating point
    point = GM_ID_POINT
    try:
        table = kit.mos(point["device"], tt).point(point["l"], point["vgs"], point["vds"])["gm_id"]
        simulated = gm_id_run(library, os.path.join(RUNS, "gm_id"))
        error = 100 * (table / simulated - 1)
        expect("table gm/Id", abs(error) <= 2.0,
               f"{point['device']} L = {point['l']:g} um at VGS {point['vgs']} V, VDS {point['vds']} V: "
               f"table {table:.3f}, ngspice {simulated:.3f} /V ({error:+.2f} %, within 2 %)")
    except (netlist.RunError, tables.TableError) as err:
        expect("table gm/Id", False, f"did not run ({err})")

    # predicted core current against the core alone
    try:
        predicted = float(prediction["core_ua_tt"])
        simulated = core_run(library, design, prediction, os.path.join(RUNS, "core"))
        error = 100 * (predicted / simulated - 1)
        expect("core current", abs(error) <= 10.0,
               f"{design.name} at tt: predicted {predicted:.3f} uA, ngspice {simulated:.3f} uA ({error:+.2f} %, within 10 %)")
    except (KeyError, ValueError, netlist.RunError) as err:
        expect("core current", False, f"did not run ({err})")

    # predicted lambda against a drain sweep
    point = LAMBDA_POINT
    try:
        table = kit.mos(point["device"], tt).point(point["l"], point["vgs"], point["vds"])["gds_id"]
        simulated = lambda_run(library, os.path.join(RUNS, "lambda"))
        error = 100 * (table / simulated - 1)
        expect("lambda", abs(error) <= 10.0,
               f"{point['device']} L = {point['l']:g} um at |VGS| {point['vgs']} V, |VDS| {point['vds']} V: "
               f"table {table:.4f}, sweep {simulated:.4f} /V ({error:+.2f} %, within 10 %)")
    except (netlist.RunError, tables.TableError) as err:
        expect("lambda", False, f"did not run ({err})")

    # start-up devices with 2 um fingers against the tables; the drawn narrow ones differ, see docs/sizing.md
    try:
        predicted, simulated = crosscheck.startup_check(design, tt, kit, lock, library, os.path.join(RUNS, "startup"))
        for key in ("msu1_wide_na", "msu2_wide_na"):
            error = 100 * (predicted[key] / simulated[key] - 1)
            expect(f"start-up {key}", abs(error) <= 5.0,
                   f"at tt, x at VDD/2: table {predicted[key]:.1f} nA, ngspice {simulated[key]:.1f} nA "
                   f"({error:+.2f} %, within 5 %)")
    except (size_bias.SizingError, tables.TableError, netlist.RunError) as err:
        expect("start-up devices", False, f"did not run ({err})")

    # each budget refuses a design that needs 0.01 uA more than it allows, and takes one that needs less
    try:
        figures = size_bias.predict(kit, design, lock)
    except (size_bias.SizingError, tables.TableError) as err:
        expect("budgets", False, f"no prediction to screen ({err})")
        figures = None
    if figures:
        targets = size_bias.Targets()
        expect("chosen design", not size_bias.screen(design, figures, lock, targets),
               "the sizing in sizing/bias.toml passes its own screen")
        needs = {
            "budget_tt_ua": figures["tt"]["idd_ua"],
            "budget_worst_ua": max(f["idd_ua"] for f in figures.values()),
            "core_branch_worst_ua": max(f["op"]["i_core"] for f in figures.values()),
            "reference_worst_ua": max(f["op"]["i5"] for f in figures.values()),
            "mws_worst_ua": max(f["op"]["ib"] for f in figures.values()),
            "startup_tt_ua": figures["tt"]["op"]["i_su"],
            "aux_tt_ua": figures["tt"]["op"]["i_pc"] + figures["tt"]["op"]["i_su"],
            "aux_worst_ua": max(f["op"]["i_pc"] + f["op"]["i_su"] for f in figures.values()),
        }
        for budget, need in needs.items():
            tight = size_bias.screen(design, figures, lock, replace(targets, **{budget: need - 0.01}))
            loose = size_bias.screen(design, figures, lock, replace(targets, **{budget: need + 0.01}))
            expect(f"budget {budget}", bool(tight) and not loose,
                   f"needs {need:.3f} uA: refused at {need - 0.01:.3f} ({'; '.join(tight) or 'accepted'}), "
                   f"accepted at {need + 0.01:.3f}")

        # the plain case: 12.01 uA at tt against the 12 uA budget
        tt_figures = dict(figures["tt"])
        tt_figures["idd_ua"] = 12.01
        reasons = size_bias.screen(design, dict(figures, tt=tt_figures), lock, replace(targets, budget_tt_ua=12.0))
        expect("12.01 uA against 12 uA", any("tt, past the 12 uA budget" in r for r in reasons),
               "; ".join(reasons) or "accepted")

        # start-up release at tt in closed form: MSU1 scaled as W/L from the longest pfet table, times M1's W/L over MSU2's
        d = design.devices
        pfet = kit.mos("pfet_01v8", tt)
        longest = float(pfet.lengths[-1])
        pull = pfet.density(longest, tt.vdd, tt.vdd / 2) * d["MSU1"].width * longest / d["MSU1"].length
        closed_form = 100 * pull * (d["M1"].width / d["M1"].length) / (d["MSU2"].width / d["MSU2"].length)
        closed_form /= figures["tt"]["op"]["i1"]
        script = figures["tt"]["release_pct"]
        expect("release at tt", abs(script / closed_form - 1) <= 0.05,
               f"MSU1 {1e3 * pull:.1f} nA at x = VDD/2; script {script:.2f} %, closed form {closed_form:.2f} % (within 5 %)")

        # MSU2 one grid step either side of each release limit
        limits = [
            (targets.release_max_pct, size_bias.MIN_W, d["MSU2"].w, max_release, lambda pct, limit: pct > limit),
            (targets.release_min_pct, d["MSU2"].w, WIDE_MSU2_UM, min_release, lambda pct, limit: pct < limit),
        ]
        for limit, low, high, release, past in limits:
            try:
                edge = grid_edge(lambda w: past(release(kit, design, figures, w), limit), low, high)
                for width in edge:
                    trial, trial_figures = with_msu2(kit, design, figures, width)
                    pct = release(kit, design, figures, width)
                    reasons = [r for r in size_bias.screen(trial, trial_figures, lock, targets) if "start-up lets go" in r]
                    expect(f"MSU2 {width:g} um against {limit:g} %", bool(reasons) == past(pct, limit),
                           f"{pct:.4f} %: " + ("; ".join(reasons) or "accepted"))
                expect(f"both sides of {limit:g} %", past(release(kit, design, figures, edge[0]), limit)
                       != past(release(kit, design, figures, edge[1]), limit), f"MSU2 {edge[0]:g} and {edge[1]:g} um")
            except (ValueError, size_bias.SizingError, tables.TableError) as err:
                expect(f"release against {limit:g} %", False, f"did not run ({err})")

    # recorded Monte Carlo runs: the committed file, then damaged copies refused by name
    try:
        runs = size_bias.read_runs(lock, size_bias.Targets())
        expect("mismatch runs", True, f"{len(runs)} runs read from sizing/mismatch_runs.toml")
    except size_bias.SizingError as err:
        runs = None
        expect("mismatch runs", False, str(err))
    with open(size_bias.RUNS) as handle:
        recorded = handle.read()
    first_sigma = re.search(r"^sigma_pct = \[[^\]]*\]", recorded, flags=re.M)
    damaged_runs = {
        "runs file missing": None,
        "runs file garbled": recorded.replace("[[run]]", "[[run]", 1),
        "run with three sinks": first_sigma and recorded.replace(first_sigma.group(0), "sigma_pct = [1.0, 1.0, 1.0]", 1),
        "run of 299 samples": re.sub(r"^samples = \d+", "samples = 299", recorded, count=1, flags=re.M),
        "run with a negative sigma": first_sigma and recorded.replace(first_sigma.group(0), "sigma_pct = [1.0, -1.0, 1.0, 1.0]", 1),
        "runs without tt": re.sub(r'^corner = "tt"', 'corner = "nokit"', recorded, flags=re.M),
    }
    for name, text in damaged_runs.items():
        path = os.path.join(RUNS, name.replace(" ", "_") + ".toml")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        try:
            size_bias.read_runs(lock, size_bias.Targets(), path)
            expect(name, False, "accepted")
        except size_bias.SizingError as err:
            expect(name, text != recorded and os.path.basename(path) in str(err), str(err))
    folder = os.path.join(RUNS, "runs_cli")
    os.makedirs(folder)
    result = subprocess.run(
        [sys.executable, SIZE_BIAS, "--runs", os.path.join(folder, "none.toml"), "--out", os.path.join(folder, "bias.toml")],
        capture_output=True, text=True, timeout=600,
    )
    expect("size_bias without runs", result.returncode == 2 and "none.toml" in result.stderr
           and not os.path.exists(os.path.join(folder, "bias.toml")), f"exit {result.returncode}: {result.stderr.strip()}")

    if figures and runs:
        cascode = design.sink["M3"]
        try:
            scales = size_bias.sigma_scales(kit, lock, design, cascode, runs)
            expect("chosen sink", not size_bias.screen_sink(figures, lock, targets, scales),
                   "the sink in sizing/bias.toml passes its own screen with the recorded runs: "
                   + ", ".join(f"{name} {scales[name]:.3f}" for name in lock.mc_corners))

            # the worst sink sets the scale whichever it is, and a corner keeps its larger ratio
            rail = design.sink["M1"]
            at_corner = [r for r in runs if r.corner == "ff_cold_low_rhigh"]
            same = [r for r in at_corner if (r.rail_l, r.rail_fingers) == (rail.l, rail.fingers)]
            base = (same or at_corner)[0]
            rising = replace(base, sigma_pct=(1.0, 1.1, 1.2, 1.3))
            falling = replace(base, sigma_pct=(1.3, 1.2, 1.1, 1.0))
            lower = replace(base, sigma_pct=(1.0, 1.0, 1.0, 1.0))
            one = size_bias.sigma_scales(kit, lock, design, cascode, (rising,))["ff_cold_low_rhigh"]
            other = size_bias.sigma_scales(kit, lock, design, cascode, (falling,))["ff_cold_low_rhigh"]
            both = size_bias.sigma_scales(kit, lock, design, cascode, (lower, rising))["ff_cold_low_rhigh"]
            back = size_bias.sigma_scales(kit, lock, design, cascode, (rising, lower))["ff_cold_low_rhigh"]
            expect("scale of the worst sink", abs(one - other) < 1e-12 and abs(both - one) < 1e-12 and abs(back - one) < 1e-12,
                   f"{one:.4f} with sink 4 worst, {other:.4f} with sink 1 worst, {both:.4f} and {back:.4f} with a lower run beside it")
            if same:
                predicted = figures["ff_cold_low_rhigh"]["sigma_pct"]
                expect("scale against the prediction", abs(one * predicted - 1.3) < 1e-9,
                       f"{one:.4f} x {predicted:.4f} % = {one * predicted:.4f} % against the run's 1.3 %")
            else:
                expect("scale against the prediction", False,
                       f"sizing/mismatch_runs.toml has no run at ff_cold_low_rhigh on the chosen rail {rail.fingers} x {rail.w:g}/{rail.l:g} um")

            # each target just either side, the other targets opened wide
            worst = max(lock.mc_corners, key=lambda name: scales[name] * figures[name]["sigma_pct"])
            raw = figures[worst]["sigma_pct"]
            offset = abs(figures[worst]["offset_pct"])
            loose = replace(targets, sigma_tt_pct=100.0, sigma_cold_pct=100.0, band_cold_pct=100.0, offset_pct=100.0)
            # the scale that puts the worst corner's figure at a given value, the other corners at zero
            edges = [
                ("sigma", "sigma_cold_pct", lambda value: value / raw, "(scaled) at the worst"),
                ("band", "band_cold_pct", lambda value: (value - offset) / (3 * raw), "(scaled), over"),
            ]
            for label, field, scale_for, words in edges:
                limit = getattr(targets, field)
                for value, past in ((0.999 * limit, False), (1.001 * limit, True)):
                    scales_at = {name: scale_for(value) if name == worst else 0.0 for name in lock.mc_corners}
                    reasons = size_bias.screen_sink(figures, lock, replace(loose, **{field: limit}), scales_at)
                    hit = any(words in r for r in reasons)
                    expect(f"{label} {'past' if past else 'under'} {limit:g} %", hit == past,
                           f"{value:.4f} %: " + ("; ".join(reasons) or "accepted"))
        except (size_bias.SizingError, tables.TableError, StopIteration) as err:
            expect("sigma scale", False, f"did not run ({err})")

    # the same best whatever the order
    small = size_bias.Design("small", "n", {"M1": size_bias.Device("nfet_01v8", 2.0, 4.0, 4)}, {}, 10.0)
    large = size_bias.Design("large", "n", {"M1": size_bias.Device("nfet_01v8", 2.0, 8.0, 4)}, {}, 10.0)
    twin = size_bias.Design("twin", "n", dict(small.devices), {}, 10.0)
    candidates = [
        {"design": large, "area": 64.0, "line": 0.3, "reasons": []},
        {"design": small, "area": 32.0, "line": 0.5, "reasons": []},
        {"design": twin, "area": 32.0, "line": 0.4, "reasons": []},
        {"design": replace(small, name="refused"), "area": 8.0, "line": 0.1, "reasons": ["past a budget"]},
    ]
    forward = size_bias.pick(candidates)["design"].name
    backward = size_bias.pick(list(reversed(candidates)))["design"].name
    expect("order", forward == backward == "twin",
           f"picked {forward} in one order and {backward} in the other (least area, then lower row 1)")
    expect("nothing accepted", size_bias.pick(candidates[3:]) is None, "no accepted candidate gives no pick")

    # the committed sizing is what the script writes from the committed tables
    try:
        fresh_run.communicate(timeout=600)
        fresh = os.path.join(fresh_folder, "bias.toml")
        code = fresh_run.returncode
        same = code == 0 and os.path.isfile(fresh) and open(fresh).read() == open(size_bias.OUTPUT).read()
        expect("bias.toml up to date", same,
               "python3 sizing/size_bias.py writes sizing/bias.toml unchanged" if same
               else f"exit {code}; sizing/bias.toml differs from a fresh run, or the run failed")
    except subprocess.TimeoutExpired:
        fresh_run.kill()
        expect("bias.toml up to date", False, "size_bias did not finish")

    # a sizing file without MSU2, or with a garbled MSU2, is refused by name
    with open(size_bias.OUTPUT) as handle:
        committed = handle.read()
    damaged = {
        "sizing without MSU2": committed.replace("[device.MSU2]", "[device.MSU2_spare]"),
        "sizing with a garbled MSU2": re.sub(r"(\[device\.MSU2\]\n(?:.*\n)*?)w_um = \S+", r'\1w_um = "2.66.5"', committed),
    }
    for name, text in damaged.items():
        path = os.path.join(RUNS, name.replace(" ", "_") + ".toml")
        with open(path, "w") as handle:
            handle.write(text)
        try:
            size_bias.load_design(path)
            expect(name, False, "accepted")
        except size_bias.SizingError as err:
            expect(name, text != committed and "[device.MSU2]" in str(err), str(err))

    # a missing, a garbled or a cut table stops the sizing with its name
    source = tables.TABLES
    victim = "nfet_01v8_ss_m40.csv"
    cases = {
        "missing table": lambda path: os.remove(path),
        "garbled table": lambda path: garble(path),
        "cut table": lambda path: cut(path),
        "table without its marker": lambda path: unmark(path),
    }
    for name, damage in cases.items():
        folder = os.path.join(RUNS, name.replace(" ", "_"))
        shutil.copytree(source, folder)
        damage(os.path.join(folder, victim))
        try:
            code, output = run_size_bias(folder, folder)
        except subprocess.TimeoutExpired:
            expect(name, False, "size_bias did not finish")
            continue
        message = output.strip().splitlines()[-1] if output.strip() else ""
        expect(name, code != 0 and victim in output and not os.path.exists(os.path.join(folder, "bias.toml")),
               f"exit {code}: {message}")

    if failures:
        print(f"sizing checks failed: {', '.join(failures)}")
    print(f"sizing: {len(passed)} passed, {len(failures)} failed")
    return 1 if failures else 0


def with_msu2(kit, design, figures, width):
    """The design with MSU2 at another width, and its figures with the release redone at the same operating points."""
    trial = replace(design, devices=dict(design.devices, MSU2=replace(design.devices["MSU2"], w=width)))
    return trial, {
        name: dict(f, release_pct=size_bias.release_threshold(kit, trial, f["corner"], f["op"]))
        for name, f in figures.items()
    }


def max_release(kit, design, figures, width):
    return max(f["release_pct"] for f in with_msu2(kit, design, figures, width)[1].values())


def min_release(kit, design, figures, width):
    return min(f["release_pct"] for f in with_msu2(kit, design, figures, width)[1].values())


def grid_edge(fails, low, high):
    """The two neighbouring widths on the 5 nm grid between low and high where fails() changes."""
    step = size_bias.GRID_UM
    first, last = round(low / step), round(high / step)
    at_first = fails(first * step)
    if fails(last * step) == at_first:
        raise ValueError(f"no edge between {low:g} and {high:g} um")
    while last - first > 1:
        middle = (first + last) // 2
        if fails(middle * step) == at_first:
            first = middle
        else:
            last = middle
    return round(first * step, 3), round(last * step, 3)


def garble(path):
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[200].split(",")
    fields[5] = "1.2.3"
    lines[200] = ",".join(fields)
    with open(path, "w") as handle:
        handle.writelines(lines)


def cut(path):
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:-7])


def unmark(path):
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[1:])


if __name__ == "__main__":
    sys.exit(main())
