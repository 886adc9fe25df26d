#!/usr/bin/env python3
"""Simulates a sized bias block at one corner and sets rows 1, 3 and 5 beside the sizing's predictions."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import size_bias  # noqa: E402
from tables import TableError  # noqa: E402

ROOT = size_bias.ROOT
RUNS = os.path.join(ROOT, "build", "sizing", "crosscheck")
NAMES = ["idd_ua", "iout_ua", "line_pct_per_v", "dev_pct", "v_nbias", "v_pbias", "v_vcas", "v_iref"]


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
    parser.add_argument("--corner", action="append", help="a locked corner with nominal res (default tt)")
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
        if corner is None or corner.res != "nom":
            print(f"crosscheck: {name} is not a locked corner with nominal res", file=sys.stderr)
            failed = True
            continue
        try:
            predicted, simulated = check(design, corner, kit, lock, library,
                                         os.path.join(RUNS, f"{design.name}_{name}"))
        except (size_bias.SizingError, TableError, netlist.RunError) as err:
            print(f"crosscheck: {design.name} at {name}: {err}", file=sys.stderr)
            failed = True
            continue
        print(f"{design.name} at {name}")
        for key in NAMES:
            p, s = predicted[key], simulated[key]
            print(f"  {key:15s} predicted {p:9.4f}  simulated {s:9.4f}  ratio {p / s:6.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
