#!/usr/bin/env python3
"""Simulates a sized bias block and sets rows 1, 3 and 5, or the start-up release, beside the sizing's predictions."""

import argparse
import os
import sys
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import size_bias  # noqa: E402
from tables import TableError  # noqa: E402

ROOT = size_bias.ROOT
RUNS = os.path.join(ROOT, "build", "sizing", "crosscheck")
NAMES = ["idd_ua", "iout_ua", "line_pct_per_v", "dev_pct", "v_nbias", "v_pbias", "v_vcas", "v_iref"]
STARTUP_NAMES = ["msu1_na", "msu1_wide_na", "msu2_na", "msu2_wide_na", "release_pct"]


def deck(design, corner, op, library):
    """Row 5 and the nodes at the corner's VDD, row 1 from 1.62 to 1.98 V, row 3 from 0.4 to 1.4 V at 1.8 V."""
    lines = [
        f"* cross-check of {design.name} at {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp}",
        ".options gmin=1e-15 abstol=1e-14 reltol=1e-6",
    ]
    lines += netlist.block_lines(design)
    lines += [f"Vdd vdd 0 {corner.vdd:g}"] + [f"Vo{k} out{k} 0 0.9" for k in range(1, 5)]
    # land on the operating point, not the zero-current state
    lines.append(
        f".nodeset v(nbias)={op['vgs1']:.4f} v(pbias)={op['pbias']:.4f} v(vcas)={op['vcas']:.4f} v(iref)={op['iref_v']:.4f}"
    )
    lines += [
        ".control",
        "op",
        "let idd = -i(vdd) * 1e6",
        "let iout = -i(vo1) * 1e6",
        'echo "idd_ua = $&idd"',
        'echo "iout_ua = $&iout"',
        "let vn = v(nbias)",
        "let vp = v(pbias)",
        "let vc = v(vcas)",
        "let vi = v(iref)",
        'echo "v_nbias = $&vn"',
        'echo "v_pbias = $&vp"',
        'echo "v_vcas = $&vc"',
        'echo "v_iref = $&vi"',
        "dc vdd 1.62 1.98 0.18",
        "let io = -i(vo1)",
        "let line = 100 * abs(io[2] - io[0]) / (io[1] * 0.36)",
        'echo "line_pct_per_v = $&line"',
        "alter vdd dc = 1.8",
        "dc vo1 0.4 1.4 0.05",
        "let io = -i(vo1)",
        "let dev = 100 * vecmax(abs(io - io[10])) / io[10]",
        'echo "dev_pct = $&dev"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def startup_deck(design, corner, gate, library):
    """MSU1 and MSU2 with x at VDD/2, each as drawn and with 2 um fingers, and M1 where MSU2 carries MSU1's current.

    The 2 um copies are scaled back to the drawn width, so they show what the narrow fingers add.
    """
    d = design.devices
    vdd = corner.vdd
    msu1, msu2 = d["MSU1"], d["MSU2"]
    wide1 = replace(msu1, w=size_bias.FINGER_W)
    wide2 = replace(msu2, w=size_bias.FINGER_W)
    lines = [
        f"* start-up devices of {design.name} at {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp}",
        ".options gmin=1e-15 abstol=1e-15 reltol=1e-6",
        f"Vdd vdd 0 {vdd:g}",
        f"Vg g 0 {gate:.5f}",
    ]
    # bulk on the source, as the block has them
    for name, device, drain, gate_net, source in (
        ("SU1", msu1, "x1", "0", "vdd"),
        ("SU1W", wide1, "x1w", "0", "vdd"),
        ("SU2", msu2, "x2", "g", "0"),
        ("SU2W", wide2, "x2w", "g", "0"),
    ):
        lines.append(f"V{name} {drain} 0 {vdd / 2:g}")
        lines += netlist.fingers(name, device, drain, gate_net, source, source)
    lines += netlist.fingers("M1", d["M1"], "g", "g", "0", "0")
    lines += [
        ".control",
        "op",
        "let su1 = i(vsu1)",
        f"let su1w = i(vsu1w) * {msu1.width / wide1.width:.6g}",
        "let su2 = -i(vsu2)",
        f"let su2w = -i(vsu2w) * {msu2.width / wide2.width:.6g}",
        "let value = su1 * 1e9",
        'echo "msu1_na = $&value"',
        "let value = su1w * 1e9",
        'echo "msu1_wide_na = $&value"',
        "let value = su2 * 1e9",
        'echo "msu2_na = $&value"',
        "let value = su2w * 1e9",
        'echo "msu2_wide_na = $&value"',
        "set pull = $&su1",
        f"dc vg {gate - 0.15:.4f} {gate + 0.15:.4f} 0.0005",
        "let su2 = -i(vsu2)",
        "let m1 = -i(vg)",
        "meas dc m1_release find m1 when su2=$pull",
        "let value = m1_release * 1e6",
        'echo "m1_release_ua = $&value"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def startup_check(design, corner, kit, lock, library, folder):
    """The release prediction beside the same formula worked with ngspice's devices in place of the tables."""
    d = design.devices
    op = size_bias.solve_core(kit, design, corner, corner.vdd)
    vdd = corner.vdd
    pull = size_bias.current_of(kit, corner, d["MSU1"], vdd, vdd / 2)
    gate = size_bias.vgs_of(kit, corner, d["MSU2"], pull, vdd / 2)
    output = netlist.run(folder, startup_deck(design, corner, gate, library))
    simulated = netlist.figures(output, STARTUP_NAMES[:-1] + ["m1_release_ua"])
    simulated["release_pct"] = 100 * simulated.pop("m1_release_ua") / op["i1"]
    predicted = {name: 1e3 * pull for name in STARTUP_NAMES[:-1]}
    predicted["release_pct"] = size_bias.release_threshold(kit, design, corner, op)
    return predicted, simulated


def check(design, corner, kit, lock, library, folder):
    figures = size_bias.corner_figures(kit, design, corner, lock)
    op = figures["op"]
    output = netlist.run(folder, deck(design, corner, op, library))
    simulated = netlist.figures(output, NAMES)
    predicted = {
        "idd_ua": figures["idd_ua"],
        "iout_ua": figures["iout_ua"],
        "line_pct_per_v": figures["line_pct_per_v"],
        "dev_pct": figures["compliance_pct"],
        "v_nbias": op["vgs1"],
        "v_pbias": op["pbias"],
        "v_vcas": op["vcas"],
        "v_iref": op["iref_v"],
    }
    return predicted, simulated


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", help="a core candidate such as L4_n or L4_np (default: sizing/bias.toml)")
    parser.add_argument("--corner", action="append",
                        help="a locked corner, with nominal res unless --startup (default tt)")
    parser.add_argument("--startup", action="store_true", help="the start-up release and its devices instead of the rows")
    args = parser.parse_args()

    try:
        library = netlist.kit_library()
        lock = size_bias.read_lock()
        kit = size_bias.Kit(lock.corners)
        if args.variant:
            length, _, cascodes = args.variant[1:].partition("_")
            if cascodes not in ("plain", "n", "np"):
                raise size_bias.SizingError(f"no core candidate named {args.variant}")
            design = size_bias.core_design(kit, lock, float(length), cascodes, size_bias.provisional_sink(kit, lock))
        else:
            design, _ = size_bias.load_design()
    except (size_bias.SizingError, TableError, netlist.RunError) as err:
        print(f"crosscheck: {err}", file=sys.stderr)
        return 2

    failed = False
    for name in args.corner or ["tt"]:
        corner = next((c for c in lock.corners if c.name == name), None)
        # the start-up deck has no resistor, so it can run at a res corner that the kit's sections lack
        if corner is None or (corner.res != "nom" and not args.startup):
            print(f"crosscheck: {name} is not a locked corner with nominal res", file=sys.stderr)
            failed = True
            continue
        what, names = (startup_check, STARTUP_NAMES) if args.startup else (check, NAMES)
        folder = os.path.join(RUNS, f"{design.name}_{name}" + ("_startup" if args.startup else ""))
        try:
            predicted, simulated = what(design, corner, kit, lock, library, folder)
        except (size_bias.SizingError, TableError, netlist.RunError) as err:
            print(f"crosscheck: {design.name} at {name}: {err}", file=sys.stderr)
            failed = True
            continue
        print(f"{design.name} at {name}")
        for key in names:
            p, s = predicted[key], simulated[key]
            print(f"  {key:15s} predicted {p:9.4f}  simulated {s:9.4f}  ratio {p / s:6.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
