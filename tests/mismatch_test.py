#!/usr/bin/env python3
"""Checks the mismatch bench (tests/cases/mismatch.py) on the bias netlist and on copies of it."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time

from spice_run import BenchError, ToolError, edit_subckt, generate, model_library, read_figures, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "cases", "mismatch.py")
SIZING = os.path.join(ROOT, "tests", "cases", "bias_sizing.toml")
BASE = os.path.join(ROOT, "build", "tests", "mismatch")
KIT_PFET = "sky130_fd_pr__pfet_01v8"
KIT_NFET = "sky130_fd_pr__nfet_01v8"

# M5c of tests/cases/bias_sizing.toml, and the sink rails
REFERENCE_FINGERS = 8
REFERENCE_SUBCKT = "bias_pmir"
REFERENCE_PREFIX = "XM4_2_"
SINK_SUBCKT = "bias_sink"
SINK_RAIL_W = 2.0
SINK_RAIL_L = 4.0
SINK_RAIL_FINGERS = 12
WIDE_SINK_W = 2.04
RATIOS = [f"ratio{output}_pct" for output in range(1, 5)]


# header and netlists

def kit_section(name):
    """The .lib section NAME of the kit, with its includes made absolute.

    ngspice spends about 3.5 s more on '.lib FILE tt' than on the same section's own lines, so we
    write the section out as signoff's header does.
    """
    library = model_library()
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as err:
        raise ToolError(f"cannot read {library} ({err.strerror})")
    match = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}$", text, re.M | re.S)
    if not match:
        raise ToolError(f"no section {name} in {library}")
    folder = os.path.dirname(library)
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith(".include "):
            line = ".include " + os.path.join(folder, line.split(None, 1)[1])
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(folder, mismatch_seed=None):
    if mismatch_seed is None:
        text = kit_section("tt") + ".param MC_MM_SWITCH=0\n"
    else:
        text = kit_section("tt_mm") + f".option seed={mismatch_seed}\n"
    text += ".temp 27\n.param vdd=1.8\n"
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def flatten(text, swap_reference=False):
    """The netlist flat under .subckt bias, with x1/n written x1_n, as the extracted netlist will be."""
    subckts = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            current = None
        elif current:
            subckts[current][1].append(tokens)

    devices = []

    def expand(cell, prefix, nets):
        for tokens in subckts[cell][1]:
            positional = [token for token in tokens if "=" not in token]
            params = [token for token in tokens if "=" in token]
            child = positional[-1]
            nodes = [nets.get(node, prefix + node) for node in positional[1:-1]]
            if child in subckts:
                expand(child, prefix + tokens[0] + "_", dict(zip(subckts[child][0], nodes)))
            else:
                devices.append([prefix + tokens[0]] + nodes + [child] + params)

    top_ports = subckts["bias"][0]
    expand("bias", "", {port: port for port in top_ports})

    lines = [f".subckt bias {' '.join(top_ports)}"]
    swapped = 0
    for device in devices:

        # extraction lists the diffusions in either order, so every other reference finger is swapped
        if swap_reference and device[1] == "iref" and KIT_PFET in device:
            if swapped % 2 == 0:
                device[1], device[3] = device[3], device[1]
            swapped += 1
        params = [token for token in device if "=" in token]
        lines.append(" ".join(token for token in device if "=" not in token))
        lines.append("+ " + " ".join(params))
    lines.append(".ends bias")
    return "\n".join(lines) + "\n"


# running the bench

def run_bench(name, netlist_text, header_seed=None, sizing=SIZING, netlist_path=None):
    """Runs the bench as signoff would; returns (exit code, figures, stderr, seconds)."""
    folder = os.path.join(BASE, name.replace(" ", "_"))
    os.makedirs(folder, exist_ok=True)
    header_path = header(folder, header_seed)
    if netlist_path is None:
        netlist_path = os.path.join(folder, "bias.spice")
        with open(netlist_path, "w") as handle:
            handle.write(netlist_text)
    env = dict(
        os.environ,
        SIGNOFF_HEADER=header_path,
        SIGNOFF_NETLIST=netlist_path,
        SIGNOFF_DIR=folder,
        SIGNOFF_CORNER="tt",
        SIGNOFF_PROCESS="tt",
        SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="" if header_seed is None else str(header_seed),
        TONMIR_BIAS_SIZING=sizing,
    )
    start = time.monotonic()
    try:
        result = subprocess.run(
            [sys.executable, BENCH], cwd=ROOT, env=env, capture_output=True, text=True, timeout=600
        )
    except subprocess.TimeoutExpired:
        raise ToolError(f"the bench timed out in {folder}")
    seconds = time.monotonic() - start
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        try:
            figures[key] = float(value)
        except ValueError:
            raise ToolError(f"unparsed figure {key} = {value} in {folder}")
    return result.returncode, figures, result.stderr.strip(), seconds


def own_deck(folder, bench_folder, extra, names):
    """Our own deck on the netlist of a bench run, swept up to 1.8 V as the bench does; returns
    the value of each expression in names at 1.8 V."""
    lines = [
        "* bias at the bench's operating point",
        f".include {os.path.join(bench_folder, 'header.spice')}",
        f".include {os.path.join(bench_folder, 'bias.spice')}",
        "VDD vdd 0 1.8",
        "VHOLD hold 0 0.9",
    ]
    lines += [f"VA{output} hold out{output} 0" for output in range(1, 5)]
    lines += ["XDUT vdd 0 out1 out2 out3 out4 bias"] + extra
    lines += [".control", "save v(vdd) " + " ".join(names), "dc VDD 0 1.8 0.02"]
    lines += ["let last = length(v(vdd)) - 1"]
    printed = [f"value{index}[last]" for index in range(len(names))]
    for index, name in enumerate(names):
        lines += [f"let value{index} = {name}", f"print {printed[index]}"]
    lines += [".endc", ".end"]

    # A failure of our own deck is a tool failure, and so is a probe that ngspice reports as
    # not available.
    try:
        output = run_ngspice(
            folder, "\n".join(lines) + "\n", init=["set norefvalue", "set numdgt=10"], timeout=600,
            error_line=r"^\s*error.*$|^.*not available.*$",
        )
        found = read_figures(output, {key: 1 for key in printed}, f"{folder}/run.log")
    except BenchError as err:
        raise ToolError(str(err))
    return {name: found[key][0] for name, key in zip(names, printed)}


def load_bench():
    sys.dont_write_bytecode = True
    spec = importlib.util.spec_from_file_location("mismatch_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    failures = []
    timings = []
    shutil.rmtree(BASE, ignore_errors=True)
    os.makedirs(BASE)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    def passing(name, text, **options):
        try:
            code, figures, errors, seconds = run_bench(name, text, **options)
        except ToolError as err:
            expect(name, False, f"could not run ({err})")
            return None
        timings.append(seconds)
        missing = [key for key in RATIOS + ["iref_ua", "iref_fingers"] if key not in figures]
        if code != 0 or missing:
            expect(name, False, f"exit {code}, missing {missing}: {errors}")
            return None
        return figures

    def refused(name, text, reason, **options):
        try:
            code, figures, errors, _ = run_bench(name, text, **options)
        except ToolError as err:
            expect(name, False, f"could not run ({err})")
            return
        expect(
            name,
            code != 0 and reason in errors and not any(key in figures for key in RATIOS),
            f"exit {code}, '{errors}'" + (f" (expected '{reason}')" if reason not in errors else ""),
        )

    def ratios(figures):
        return ", ".join(f"{figures[key]:.4f}" for key in RATIOS)

    try:
        schematic = generate(os.path.join(BASE, "netlist"), SIZING)
    except ToolError as err:
        expect("netlist", False, str(err))
        print(f"mismatch bench checks failed: {', '.join(failures)}")
        return 1

    # schematic at tt, without mismatch
    base = passing("schematic", schematic)
    if base:
        expect(
            "schematic",
            all(abs(base[key] - 100) < 1 for key in RATIOS)
            and base["iref_fingers"] == REFERENCE_FINGERS
            and 4.5 < base["iref_ua"] < 5.5,
            f"ratios {ratios(base)} %, iref_ua {base['iref_ua']:.4f}, "
            f"{base['iref_fingers']:g} fingers (M5c has {REFERENCE_FINGERS})",
        )

    # flat copies, one with the diffusions of every other reference finger swapped
    for name, swap in [("flat", False), ("flat swapped", True)]:
        flat = passing(name, flatten(schematic, swap_reference=swap))
        if flat and base:
            worst = max(abs(flat[key] / base[key] - 1) * 100 for key in RATIOS + ["iref_ua"])
            expect(
                name,
                worst < 0.01 and flat["iref_fingers"] == base["iref_fingers"],
                f"ratios {ratios(flat)} %, iref_ua {flat['iref_ua']:.6f}, "
                f"largest difference to the schematic {worst:.2e} % (within 0.01 %)",
            )

    # The sweep reaches the running state without the start-up devices as well, so this bench
    # does not stand in for the start-up rows.
    def drop_startup(line):
        return [] if line.startswith("Xmsu") else [line]

    bare = passing("start-up removed", edit_subckt(schematic, "bias", drop_startup))
    if bare and base:
        worst = max(abs(bare[key] / base[key] - 1) * 100 for key in RATIOS + ["iref_ua"])
        expect(
            "start-up removed",
            worst < 0.01,
            f"ratios {ratios(bare)} %, iref_ua {bare['iref_ua']:.6f}, {worst:.2e} % from the schematic",
        )

    # cases the width check and the type rule must refuse
    def drop_finger(line):
        return [] if line.startswith(REFERENCE_PREFIX + f"{REFERENCE_FINGERS} ") else [line]

    refused("one finger removed", edit_subckt(schematic, REFERENCE_SUBCKT, drop_finger), "wide in all")

    def rename_iref(line):
        return [re.sub(r"(?<=\s)iref(?=\s)", "iref_moved", line + " ").rstrip()]

    refused("iref renamed", edit_subckt(schematic, "bias", rename_iref), "(0 NMOS left out)")

    def bridge(line):
        if line.startswith("Xpmir "):
            return [line.replace(" iref ", " irefp "), "Vbridge irefp iref 0"]
        return [line]

    refused("NMOS alone on iref", edit_subckt(schematic, "bias", bridge), f"({REFERENCE_FINGERS} NMOS left out)")

    refused(
        "missing netlist", "", "cannot read the netlist",
        netlist_path=os.path.join(BASE, "no_such_folder", "bias.spice"),
    )
    cut = schematic.index("XM2_2_9 ") + 5
    refused("garbled netlist", schematic[:cut], "has no .ends")

    # sizing without M5c: the bench takes M5, twice as wide as the fingers on iref
    with open(SIZING) as handle:
        sizing_text = handle.read()
    no_cascode = os.path.join(BASE, "sizing_without_m5c.toml")
    with open(no_cascode, "w") as handle:
        handle.write(re.sub(r"\[device\.M5c\]\n(?:[^\[\n][^\n]*\n|\n)*", "", sizing_text))
    refused("sizing without M5c", schematic, "M5 is 32 um", sizing=no_cascode)
    refused("missing sizing", schematic, "cannot read the sizing", sizing=os.path.join(BASE, "none.toml"))

    # A sink with 2 % wider rails moves its own ratio and leaves the others. The kit adds a
    # narrow-width term on top of the 2 % from the widths, so we also take the current ratio of two
    # replica fingers (W = 2 and 2.04 um) at the gate and drain voltages of sink 1's rail.
    hand = 100 * (WIDE_SINK_W / SINK_RAIL_W - 1)
    replica = None
    if base:
        probes = [f"@m.{finger}.m{KIT_NFET}[id]" for finger in ["xra", "xrb"]]
        extra = [
            "EG rg 0 xdut.iref 0 1",
            "ED rd 0 xdut.xsink.d2_1 0 1",
            f"XRA rd rg 0 0 {KIT_NFET} W={SINK_RAIL_W:g} L={SINK_RAIL_L:g}",
            f"XRB rd rg 0 0 {KIT_NFET} W={WIDE_SINK_W:g} L={SINK_RAIL_L:g}",
        ]
        folder = os.path.join(BASE, "schematic")
        try:
            values = own_deck(os.path.join(folder, "replica"), folder, extra, probes)
            replica = 100 * (values[probes[1]] / values[probes[0]] - 1)
            expect(
                "replica",
                abs(replica - hand) < 0.15 * hand,
                f"{replica:.4f} % from W = {SINK_RAIL_W:g} to {WIDE_SINK_W:g} um, {hand:.2f} % from the widths (within 15 %)",
            )
        except ToolError as err:
            expect("replica", False, f"could not run ({err})")

    for sink in [1, 4]:
        name = f"sink {sink} wider"

        def widen(line, sink=sink):
            if line.startswith(f"XM2_{sink}_"):
                return [line.replace(f"W={SINK_RAIL_W:g} ", f"W={WIDE_SINK_W:g} ")]
            return [line]

        wide_text = edit_subckt(schematic, SINK_SUBCKT, widen)
        widened = wide_text.count(f"W={WIDE_SINK_W:g} ")
        if widened != SINK_RAIL_FINGERS:
            expect(name, False, f"the copy has {widened} widened fingers, not {SINK_RAIL_FINGERS}")
            continue
        wide = passing(name, wide_text)
        if not (wide and base and replica):
            continue
        shifts = [100 * (wide[key] / base[key] - 1) for key in RATIOS]
        others = [shift for output, shift in enumerate(shifts, 1) if output != sink]
        expect(
            name,
            abs(shifts[sink - 1] - replica) < 0.05 * replica and max(map(abs, others)) < 0.05,
            f"ratios moved {', '.join(f'{shift:.4f}' for shift in shifts)} %, sink {sink} against "
            f"{replica:.4f} % from the replica (within 5 %) and {hand:.2f} % from the widths, "
            f"the others within 0.05 %",
        )

    # with mismatch: the same seed repeats, another seed does not
    first = passing("seed 5", schematic, header_seed=5)
    again = passing("seed 5 again", schematic, header_seed=5)
    other = passing("seed 6", schematic, header_seed=6)
    if first and again and other:
        spread = max(abs(first[key] - 100) for key in RATIOS)
        expect(
            "fixed seed",
            all(first[key] == again[key] for key in RATIOS + ["iref_ua"])
            and any(first[key] != other[key] for key in RATIOS)
            and 0 < spread < 10,
            f"seed 5 {ratios(first)} % twice, seed 6 {ratios(other)} %",
        )

    # hand check: the fingers' sum against a 0 V ammeter between iref and the sink, with mismatch
    def ammeter(line):
        if line.startswith("Xsink "):
            return [line.replace("Xsink iref ", "Xsink irefn "), "VAMREF iref irefn 0"]
        return [line]

    ammeter_text = edit_subckt(schematic, "bias", ammeter)
    measured = passing("ammeter", ammeter_text, header_seed=3)
    if measured:
        folder = os.path.join(BASE, "ammeter")
        names = ["i(v.xdut.vamref)"] + [f"i(va{output})" for output in range(1, 5)]
        try:
            values = own_deck(os.path.join(folder, "hand"), folder, [], names)
        except ToolError as err:
            expect("ammeter", False, f"could not run ({err})")
        else:
            branch_ua = values["i(v.xdut.vamref)"] * 1e6
            hand_ratios = [100 * values[f"i(va{output})"] / values["i(v.xdut.vamref)"] for output in range(1, 5)]
            error = abs(measured["iref_ua"] / branch_ua - 1) * 100
            worst = max(abs(measured[key] - value) for key, value in zip(RATIOS, hand_ratios))
            expect(
                "ammeter",
                error < 0.1 and worst < 0.1,
                f"fingers {measured['iref_ua']:.6f} uA, ammeter {branch_ua:.6f} uA ({error:.2e} % apart), "
                f"ratios {ratios(measured)} % against {', '.join(f'{value:.4f}' for value in hand_ratios)} %",
            )

    # Transistors written as M devices are found by their model's type, and the pieces of iref
    # that wire resistance leaves (iref__N) count as iref. This check reads the netlist only.
    try:
        bench = load_bench()
        flat_lines = []
        for line in flatten(schematic).splitlines():
            if line.startswith("Xpmir_" + REFERENCE_PREFIX):
                line = "M" + line[1:].replace(KIT_PFET, "pref")
                if re.match(r"\S+_[1357] ", line):
                    line = line.replace(" iref ", f" iref__{len(flat_lines)} ")
            flat_lines.append(line)
        flat_lines.append(".model pref pmos level=54")
        m_path = os.path.join(BASE, "m_devices.spice")
        with open(m_path, "w") as handle:
            handle.write("\n".join(flat_lines) + "\n")
        fingers = bench.transistors(*bench.read_netlist(m_path))
        reference, nmos = bench.reference_fingers(fingers)
        width = sum(finger.width_um * finger.multiplier for finger in reference)
        probes = sorted(finger.probe for finger in reference)
        pieces = sum(1 for finger in reference if finger.drain.startswith("iref__"))
        expect(
            "M devices",
            len(reference) == REFERENCE_FINGERS and math.isclose(width, 16) and nmos == 8
            and probes[0] == "@m.xdut.mpmir_xm4_2_1[id]" and pieces > 0,
            f"{len(reference)} PMOS of {width:g} um on iref ({pieces} on pieces iref__N), {nmos} NMOS "
            f"left out, probes {probes[0]} ...",
        )
    except Exception as err:
        expect("M devices", False, f"could not run ({type(err).__name__}: {err})")

    # the sweep falls back to the next step size, and fails only when every one misses
    try:
        bench = load_bench()
        tried = []

        def missing_20mv(env, name, text, names):
            tried.append(name)
            if name.endswith("_20mv"):
                raise bench.Attempt("stand-in miss")
            values = {key: 0.625e-6 for key in names if key.startswith("finger")}
            values.update({key: 5e-6 for key in names if key.startswith("sink")})
            values["supply[last]"] = 1.8
            values["source[last]"] = 0.05
            return values

        env = {"VDD": 1.8, "HEADER": "header.spice", "NETLIST": "bias.spice"}
        fingers = [bench.Finger("p", "iref", "d", 2.0, 1, f"@m.f{index}[id]", f"f{index}") for index in range(8)]
        bench.simulate = missing_20mv
        reference_a, currents, step_mv = bench.operating_point(env, [], fingers, 5, 1)
        first = step_mv == 10 and tried == ["mismatch_20mv", "mismatch_10mv"] and math.isclose(reference_a, 5e-6)

        def always_missing(env, name, text, names):
            raise bench.Attempt("stand-in miss")

        bench.simulate = always_missing
        try:
            bench.operating_point(env, [], fingers, 5, 1)
            second = False
        except bench.BenchError as err:
            second = all(f"{step} mV steps" in str(err) for step in bench.SWEEP_STEPS_MV)
        expect("sweep fallback", first and second, f"tried {', '.join(tried)}, all missing refused: {second}")
    except Exception as err:
        expect("sweep fallback", False, f"could not run ({type(err).__name__}: {err})")

    # the acceptance window of an operating point, just inside and just past each edge
    try:
        bench = load_bench()
        env = {"VDD": 1.8, "HEADER": "header.spice", "NETLIST": "bias.spice"}
        fingers = [bench.Finger("p", "iref", "d", 2.0, 1, f"@m.f{index}[id]", f"f{index}") for index in range(8)]

        def stand_in(reference_ua, sink1_share, source_v=0.05):
            def simulate(env, name, text, names):
                values = {key: reference_ua * 1e-6 / 8 for key in names if key.startswith("finger")}
                values.update({key: reference_ua * 1e-6 for key in names if key.startswith("sink")})
                values["sink1[last]"] = sink1_share * reference_ua * 1e-6
                values["supply[last]"] = 1.8
                values["source[last]"] = source_v
                return values
            return simulate

        cases = [
            ("reference just over a third", 5 / 3 * 1.01, 1.0, True),
            ("reference just under a third", 5 / 3 * 0.99, 1.0, False),
            ("reference just under three times", 15 * 0.99, 1.0, True),
            ("reference just over three times", 15 * 1.01, 1.0, False),
            ("sink just over 0.2 of its share", 5, 0.201, True),
            ("sink just under 0.2 of its share", 5, 0.199, False),
            ("sink just under 5 times its share", 5, 4.99, True),
            ("sink just over 5 times its share", 5, 5.01, False),
            ("M2's source just above VSS - 0.3 V", 5, 1.0, True, -0.29),
            ("M2's source just under VSS - 0.3 V", 5, 1.0, False, -0.31),
            ("M2's source just under VDD + 0.3 V", 5, 1.0, True, 2.09),
            ("M2's source just over VDD + 0.3 V", 5, 1.0, False, 2.11),
            ("M2's source on the resistor's second root", 5, 1.0, False, 1.9e8),
        ]
        outcomes = []
        for name, reference_ua, share, accepted, *source in cases:
            bench.simulate = stand_in(reference_ua, share, *source)
            try:
                bench.operating_point(env, [], fingers, 5, 1)
                outcomes.append((name, accepted))
            except bench.BenchError:
                outcomes.append((name, not accepted))
        wrong = [name for name, right in outcomes if not right]
        expect("acceptance window", not wrong, f"{len(cases)} edges" + (f", wrong: {', '.join(wrong)}" if wrong else ""))
    except Exception as err:
        expect("acceptance window", False, f"could not run ({type(err).__name__}: {err})")

    if timings:
        print(f"time per bench run: {sum(timings) / len(timings):.2f} s mean, "
              f"{max(timings):.2f} s largest, {len(timings)} runs")
    if failures:
        print(f"mismatch bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
