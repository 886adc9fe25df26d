#!/usr/bin/env python3
"""Checks the pair_match bench (tests/cases/pair.sp) on stand-in pairs with a known size mismatch."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "pair.sp")
FIGURE = re.compile(r"^mismatch_pct = ([-+0-9.eE]+)\s*$", re.M)


class BenchError(Exception):
    pass


def standin(width_a, width_b):
    """A pair_n with one device a side, ports as tonmir writes them."""
    return (
        ".subckt pair_n DA DB GA GB S B\n"
        f"XA DA GA S B sky130_fd_pr__nfet_01v8 W={width_a} L=1\n"
        f"XB DB GB S B sky130_fd_pr__nfet_01v8 W={width_b} L=1\n"
        ".ends pair_n\n"
    )


def run_bench(cell_text, folder):
    """Runs the bench at tt, 27 C, 1.8 V as signoff would, and returns mismatch_pct."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    header = (
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".temp 27\n"
        ".param vdd=1.8\n"
    )
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + header + cell_text + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {folder}")
    found = FIGURE.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one mismatch_pct line in {folder}, found {len(found)}")
    return float(found[0])


def main():
    failures = []
    base = os.path.join(ROOT, "build", "tests", "pair_bench")
    shutil.rmtree(base, ignore_errors=True)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    # B 0.6 % wider than A, in both orders: 200 (1.006 - 1) / 2.006 = 0.598 %, just past 0.5 %
    hand = 200 * 0.006 / 2.006
    equal = run_bench(standin(8, 8), os.path.join(base, "equal"))
    expect("equal pair", abs(equal) < 0.01, f"{equal:.4f} %")
    wide_b = run_bench(standin(8, 8.048), os.path.join(base, "wide_b"))
    wide_a = run_bench(standin(8.048, 8), os.path.join(base, "wide_a"))
    for name, value in [("B wider", wide_b), ("A wider", wide_a)]:
        close = abs(value - hand) < 0.1 * hand
        expect(name, close and value > 0.5, f"{value:.4f} % against {hand:.4f} % from the widths alone")

    # a missing cell and a cell with the wrong ports must fail
    for name, text in [
        ("missing cell", ""),
        ("garbled cell", ".subckt pair_n DA DB GA\n.ends pair_n\n"),
    ]:
        try:
            value = run_bench(text, os.path.join(base, name.replace(" ", "_")))
            expect(name, False, f"gave {value} instead of failing")
        except BenchError as err:
            expect(name, True, f"refused ({err})")

    if failures:
        print(f"pair bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
