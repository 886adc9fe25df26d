#!/usr/bin/env python3
"""Checks the pair_match bench (tests/cases/pair.sp) on stand-in pairs with a known size mismatch."""

import os
import shutil
import sys

from spice_run import BenchError, ToolError, read_deck, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "pair.sp")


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
    return run_deck(folder, read_deck(DECK), cell_text, {"mismatch_pct": 1})["mismatch_pct"][0]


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
        except ToolError as err:
            expect(name, False, f"could not run ({err})")

    if failures:
        print(f"pair bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
