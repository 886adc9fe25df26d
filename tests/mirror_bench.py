#!/usr/bin/env python3
"""Checks the mirror benches (tests/cases/mirror.sp and mirror_simple.sp) on stand-in mirrors."""

import os
import shutil
import sys

from spice_run import BenchError, ToolError, read_deck, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
WIDE_SWING_DECK = os.path.join(CASES, "mirror.sp")
SIMPLE_DECK = os.path.join(CASES, "mirror_simple.sp")
KIT_NFET = "sky130_fd_pr__nfet_01v8"

WIDE_SWING_FIGURES = {
    "ratio_err_pct": 4,
    "rail_vds_over_vdsat": 1,
    "rail_vdsat_v": 1,
    "rail_vds_m1_v": 1,
    "rail_vds_m2_1_v": 1,
    "rail_vds_m2_2_v": 1,
    "rail_vds_m2_3_v": 1,
    "rail_vds_m2_4_v": 1,
}
SIMPLE_FIGURES = {
    "vgs_v": 1,
    "lambda_per_v": 1,
    "sim_err_pct": 1,
    "hand_err_pct": 1,
    "sim_over_hand": 1,
}


def wide_swing_standin(wide_output=None, wide_finger_um=2.16, reference_rail="d1"):
    """A mir_ws with one kit device a finger; wide_output widens the first finger of its M2."""
    lines = [".subckt mir_ws iref ib out1 out2 out3 out4 VSS B"]
    for finger in range(1, 5):
        lines.append(f"XM1_{finger} {reference_rail} iref VSS B {KIT_NFET} W=2 L=1")
        lines.append(f"XM3_{finger} iref ib {reference_rail} B {KIT_NFET} W=2 L=1")
    for output in range(1, 5):
        for finger in range(1, 5):
            width = wide_finger_um if (output == wide_output and finger == 1) else 2
            lines.append(f"XM2_{output}_{finger} d2_{output} iref VSS B {KIT_NFET} W={width} L=1")
            lines.append(f"XM4_{output}_{finger} out{output} ib d2_{output} B {KIT_NFET} W=2 L=1")
    for finger in range(1, 3):
        lines.append(f"XMWS{finger} ib ib VSS B {KIT_NFET} W=0.5 L=5")

    # row-end dummies as the generator places them
    lines.append(f"XDUM1 VSS B VSS B {KIT_NFET} W=2 L=1")
    lines.append(f"XDUM2 VSS B VSS B {KIT_NFET} W=2 L=1")
    lines.append(".ends mir_ws")
    return "\n".join(lines) + "\n"


def simple_standin(output_width_um=2):
    """A mir_simple_n with one kit device a finger."""
    lines = [".subckt mir_simple_n iref out1 out2 out3 out4 VSS B"]
    for finger in range(1, 5):
        lines.append(f"XM1_{finger} iref iref VSS B {KIT_NFET} W=2 L=1")
    for output in range(1, 5):
        for finger in range(1, 5):
            lines.append(
                f"XM2_{output}_{finger} out{output} iref VSS B {KIT_NFET} W={output_width_um} L=1"
            )
    lines.append(".ends mir_simple_n")
    return "\n".join(lines) + "\n"


def main():
    failures = []
    base = os.path.join(ROOT, "build", "tests", "mirror_bench")
    shutil.rmtree(base, ignore_errors=True)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    def attempt(name, deck, cell_text, figures):
        folder = os.path.join(base, name.replace(" ", "_"))
        try:
            return run_deck(folder, read_deck(deck), cell_text, figures)
        except (BenchError, ToolError) as err:
            expect(name, False, f"did not run ({err})")
            return None

    def pct_list(values):
        return ", ".join(f"{value:.4f}" for value in values)

    # Equal wide-swing mirror: the four outputs share one systematic error, well inside 1 %.
    equal = attempt("equal mir_ws", WIDE_SWING_DECK, wide_swing_standin(), WIDE_SWING_FIGURES)
    if equal:
        errors = equal["ratio_err_pct"]
        expect(
            "equal mir_ws",
            max(errors) < 0.5 and max(errors) - min(errors) < 0.01,
            f"ratio_err_pct {pct_list(errors)} %",
        )
        headroom = equal["rail_vds_over_vdsat"][0]
        vdsat = equal["rail_vdsat_v"][0]
        expect(
            "equal mir_ws rails",
            headroom > 1.0 and vdsat > 0,
            f"rail_vds_over_vdsat {headroom:.4f}, rail_vdsat_v {vdsat:.5f}",
        )

    # One finger of W = 2.16 among four of W = 2 adds 0.16 / 8 = 2 % to that output.
    hand = 100 * 0.16 / 8
    for wide in [2, 4]:
        name = f"out{wide} wider"
        result = attempt(name, WIDE_SWING_DECK, wide_swing_standin(wide), WIDE_SWING_FIGURES)
        if not (result and equal):
            if not equal:
                expect(name, False, "no equal run to compare with")
            continue
        errors = result["ratio_err_pct"]
        shift = errors[wide - 1] - equal["ratio_err_pct"][wide - 1]
        others = [error for output, error in enumerate(errors, 1) if output != wide]
        expect(
            name,
            abs(shift - hand) < 0.1 * hand and max(others) < 0.5,
            f"ratio_err_pct {pct_list(errors)} %, out{wide} moved {shift:.4f} % against "
            f"{hand:.4f} % from the widths (within 10 %)",
        )

    # A missing cell and a cell with the wrong ports must fail, in both decks. So must a cell whose
    # reference rail net is not called d1, because the replica and the headroom probe hang on it.
    broken = [
        ("mir_ws without d1", WIDE_SWING_DECK, wide_swing_standin(reference_rail="n7"), WIDE_SWING_FIGURES),
        ("missing mir_ws", WIDE_SWING_DECK, "", WIDE_SWING_FIGURES),
        (
            "garbled mir_ws",
            WIDE_SWING_DECK,
            ".subckt mir_ws iref ib out1\n.ends mir_ws\n",
            WIDE_SWING_FIGURES,
        ),
        ("missing mir_simple_n", SIMPLE_DECK, "", SIMPLE_FIGURES),
        (
            "garbled mir_simple_n",
            SIMPLE_DECK,
            ".subckt mir_simple_n iref out1 out2\n.ends mir_simple_n\n",
            SIMPLE_FIGURES,
        ),
    ]
    for name, deck, text, figures in broken:
        try:
            values = run_deck(os.path.join(base, name.replace(" ", "_")), read_deck(deck), text, figures)
            expect(name, False, f"gave {values} instead of failing")
        except BenchError as err:
            expect(name, True, f"refused ({err})")
        except ToolError as err:
            expect(name, False, f"could not run ({err})")

    # simple mirror against the hand value from lambda
    simple = attempt("simple mirror", SIMPLE_DECK, simple_standin(), SIMPLE_FIGURES)
    if simple:
        sim = simple["sim_err_pct"][0]
        hand_err = simple["hand_err_pct"][0]
        ratio = simple["sim_over_hand"][0]
        expect(
            "simple mirror",
            0.7 <= ratio <= 1.4,
            f"sim_over_hand {ratio:.4f} (sim {sim:.4f} %, hand {hand_err:.4f} %, "
            f"lambda {simple['lambda_per_v'][0]:.4f} /V, Vgs {simple['vgs_v'][0]:.4f} V)",
        )
        expect(
            "simple mirror sense",
            sim > 0 and hand_err > 0,
            "an output at 0.9 V, above Vgs, must draw more than the reference",
        )

    # Half-width outputs carry half the current, far from the hand value.
    half = attempt("half-width outputs", SIMPLE_DECK, simple_standin(1), SIMPLE_FIGURES)
    if half:
        ratio = half["sim_over_hand"][0]
        expect(
            "half-width outputs",
            ratio < 0.5 or ratio > 2.0,
            f"sim_over_hand {ratio:.4f} (sim {half['sim_err_pct'][0]:.4f} %), outside 0.5 to 2",
        )

    if failures:
        print(f"mirror bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
