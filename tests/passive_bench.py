#!/usr/bin/env python3
"""Checks the res and cap benches (tests/cases/res.sp, cap.sp and their post scripts) on stand-in arrays."""

import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RES_DECK = os.path.join(CASES, "res.sp")
CAP_DECK = os.path.join(CASES, "cap.sp")
RES_POST = os.path.join(CASES, "res_post.py")
CAP_POST = os.path.join(CASES, "cap_post.py")

sys.path.insert(0, CASES)
import kit_passives  # noqa: E402
from spice_run import BenchError, ToolError, read_deck, read_figures, run_deck  # noqa: E402

RBETA_INTENT = {
    "cell": "rbeta", "kind": "res", "device": "res_xhigh_po", "model": "sky130_fd_pr__res_xhigh_po_0p35",
    "w_um": 0.35, "squares": 20.0, "segments": 4, "segment_l_um": 1.75, "dummies": 2,
}
RBETA_WIDE_INTENT = dict(
    RBETA_INTENT, model="sky130_fd_pr__res_xhigh_po_1p41", w_um=1.41, squares=9.0, segments=3, segment_l_um=4.23
)
CDEC_INTENT = {
    "cell": "cdec", "kind": "cap", "device": "cap_mim_m3_1", "unit_um": 11.0, "units": 4, "columns": 2, "rows": 2,
}

# how far the off-size stand-ins are drawn from their intent
OFF_PCT = 10.5


def rbeta_standin(segment_l_um, width_um=0.35, segments=4, dummies=2):
    """An rbeta as tonmir writes it: segments turned alternately, dummies at both ends."""
    model = "sky130_fd_pr__res_xhigh_po_" + f"{width_um:.2f}".replace(".", "p")
    nets = ["r0"] + [f"j{index}" for index in range(1, segments)] + ["r1"]
    lines = [".subckt rbeta r0 r1 B"]
    for index in range(1, dummies + 1):
        lines.append(f"XRDUM{index} B B B {model} L={segment_l_um}")
    for index in range(1, segments + 1):
        start, end = nets[index - 1], nets[index]
        if index % 2 == 0:
            start, end = end, start
        lines.append(f"XR{index} {start} {end} B {model} L={segment_l_um}")
    for index in range(dummies + 1, 2 * dummies + 1):
        lines.append(f"XRDUM{index} B B B {model} L={segment_l_um}")
    lines.append(".ends rbeta")
    return "\n".join(lines) + "\n"


def cdec_standin(unit_um, units=4):
    lines = [".subckt cdec top bot"]
    for index in range(1, units + 1):
        lines.append(f"XC{index} top bot sky130_fd_pr__cap_mim_m3_1 W={unit_um} L={unit_um}")
    lines.append(".ends cdec")
    return "\n".join(lines) + "\n"


def run_post(script, folder, intent_path, pdk=None):
    env = dict(os.environ, SIGNOFF_DIR=folder, TONMIR_INTENT=intent_path)
    if pdk is not None:
        env["PDK_ROOT"] = pdk
    try:
        return subprocess.run(
            [sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60
        )
    except subprocess.TimeoutExpired:
        raise ToolError(f"{os.path.basename(script)} timed out in {folder}")


def write_json(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle)
    return path


def bench(deck, post, cell_text, intent, folder, measured, figures):
    """One run of a deck and its post script, returning the deck's figure and the post's."""
    values = run_deck(folder, read_deck(deck), cell_text, {measured: 1}, timeout=120)
    result = run_post(post, folder, write_json(os.path.join(folder, "intent.json"), intent))
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(post)} failed in {folder}: {result.stderr.strip()}")
    values.update(read_figures(result.stdout, {name: 1 for name in figures}, os.path.basename(post)))
    return {name: found[0] for name, found in values.items()}


def rbeta_length(kit, intent, percent):
    """Segment length that puts R percent away from the intent's hand value, on a 1 nm step."""
    width = intent["w_um"]
    hand = intent["segments"] * kit_passives.segment_ohm(kit, width, intent["segment_l_um"])
    heads = kit["ends"].value * kit_passives.head_ohm(kit, width)
    body = hand * (1 + percent / 100) / intent["segments"] - heads
    length = kit["length_offset"].value + body * kit_passives.effective_width(kit, width) / kit["sheet"].value
    length = round(length, 3)
    drawn = intent["segments"] * kit_passives.segment_ohm(kit, width, length)
    return length, 100 * (drawn / hand - 1)


def cdec_side(kit, intent, percent):
    """Unit side that puts the model's C percent away from the intent's hand value, on a 1 nm step."""
    hand = intent["units"] * kit_passives.unit_hand_ff(kit, intent["unit_um"], intent["unit_um"])
    per_unit = hand * (1 + percent / 100) / intent["units"]
    grow = kit["model_edge"].value * 1e6
    side = round(math.sqrt(per_unit / (kit["model_area"].value * 1e15)) - grow, 3)
    drawn = intent["units"] * kit_passives.unit_model_ff(kit, side, side)
    return side, 100 * (drawn / hand - 1)


def main():
    failures = []
    base = os.path.join(ROOT, "build", "tests", "passive_bench")
    shutil.rmtree(base, ignore_errors=True)
    os.makedirs(base)

    def expect(name, condition, detail):
        print(f"{'ok' if condition else 'FAIL'}  {name}: {detail}")
        if not condition:
            failures.append(name)

    def attempt(name, deck, post, cell_text, intent, measured, figures):
        folder = os.path.join(base, name.replace(" ", "_"))
        try:
            return bench(deck, post, cell_text, intent, folder, measured, figures)
        except (BenchError, ToolError) as err:
            expect(name, False, f"did not run ({err})")
            return None

    try:
        resistor = kit_passives.resistor_values()
        capacitor = kit_passives.capacitor_values()
    except kit_passives.KitError as err:
        expect("kit values", False, str(err))
        return 1

    res_figures = ["r_hand_ohm", "r_err_pct"]
    cap_figures = ["c_hand_ff", "c_err_pct"]

    # Drawn as the intent: R meets the model exactly, C sits 0.69 % under the area and perimeter value.
    for name, intent in [("rbeta as drawn", RBETA_INTENT), ("rbeta 1.41 um as drawn", RBETA_WIDE_INTENT)]:
        cell = rbeta_standin(intent["segment_l_um"], intent["w_um"], intent["segments"], intent["dummies"])
        result = attempt(name, RES_DECK, RES_POST, cell, intent, "r_ohm", res_figures)
        if result:
            expect(
                name,
                result["r_err_pct"] < 0.1,
                f"r_ohm {result['r_ohm']:g}, r_hand_ohm {result['r_hand_ohm']:g}, r_err_pct {result['r_err_pct']:.4f} %",
            )
    model_offset = 100 * abs(
        kit_passives.unit_model_ff(capacitor, 11, 11) / kit_passives.unit_hand_ff(capacitor, 11, 11) - 1
    )
    result = attempt("cdec as drawn", CAP_DECK, CAP_POST, cdec_standin(11.0), CDEC_INTENT, "c_ff", cap_figures)
    if result:
        expect(
            "cdec as drawn",
            result["c_err_pct"] < 1 and abs(result["c_err_pct"] - model_offset) < 0.05,
            f"c_ff {result['c_ff']:g}, c_hand_ff {result['c_hand_ff']:g}, c_err_pct {result['c_err_pct']:.4f} % "
            f"against {model_offset:.4f} % between the model and the hand formula",
        )

    # Drawn OFF_PCT away from the intent, in both senses, each must read past the 10 % row.
    for sense, sign in [("long", 1), ("short", -1)]:
        name = f"rbeta {sense} segments"
        length, expected = rbeta_length(resistor, RBETA_INTENT, sign * OFF_PCT)
        result = attempt(name, RES_DECK, RES_POST, rbeta_standin(length), RBETA_INTENT, "r_ohm", res_figures)
        if result:
            signed = 100 * (result["r_ohm"] / result["r_hand_ohm"] - 1)
            expect(
                name,
                result["r_err_pct"] > 10 and abs(signed - expected) < 0.1,
                f"L = {length} um, r_ohm {result['r_ohm']:g}, r_err_pct {result['r_err_pct']:.4f} %, signed {signed:+.4f} % "
                f"against {expected:+.4f} % from the model",
            )
    for sense, sign in [("large", 1), ("small", -1)]:
        name = f"cdec {sense} units"
        side, expected = cdec_side(capacitor, CDEC_INTENT, sign * OFF_PCT)
        result = attempt(name, CAP_DECK, CAP_POST, cdec_standin(side), CDEC_INTENT, "c_ff", cap_figures)
        if result:
            signed = 100 * (result["c_ff"] / result["c_hand_ff"] - 1)
            expect(
                name,
                result["c_err_pct"] > 10 and abs(signed - expected) < 0.1,
                f"side {side} um, c_ff {result['c_ff']:g}, c_err_pct {result['c_err_pct']:.4f} %, signed {signed:+.4f} % "
                f"against {expected:+.4f} % from the model",
            )

    # Broken inputs, each against the run.log of the run as drawn. The post script must exit
    # non-zero with a message and print no figure.
    nokit = os.path.join(base, "nokit")
    os.makedirs(nokit)
    for post, source, intent, measured in [
        (RES_POST, "rbeta_as_drawn", RBETA_INTENT, "r_ohm"),
        (CAP_POST, "cdec_as_drawn", CDEC_INTENT, "c_ff"),
    ]:
        log_path = os.path.join(base, source, "run.log")
        if not os.path.isfile(log_path):
            expect(f"{source} inputs", False, f"no {log_path} to break")
            continue
        with open(log_path) as handle:
            log = handle.read()
        figure = re.compile(rf"^{measured} = .*$", re.M)
        cases = [
            ("missing figure", figure.sub("", log), None, None),
            ("garbled figure", figure.sub(f"{measured} = nan", log), None, None),
            ("missing intent", log, "absent", None),
            ("garbled intent", log, '{"cell": "%s", "kind": ' % intent["cell"], None),
            ("missing model file", log, None, nokit),
        ]
        for case, log_text, intent_text, pdk in cases:
            name = f"{intent['cell']} {case}"
            folder = os.path.join(base, name.replace(" ", "_"))
            os.makedirs(folder)
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(log_text)
            intent_path = os.path.join(folder, "intent.json")
            if intent_text is None:
                write_json(intent_path, intent)
            elif intent_text != "absent":
                with open(intent_path, "w") as handle:
                    handle.write(intent_text)
            try:
                result = run_post(post, folder, intent_path, pdk)
            except ToolError as err:
                expect(name, False, f"could not run ({err})")
                continue
            printed = re.findall(r"^\w+ = .*$", result.stdout, re.M)
            message = result.stderr.strip()
            refused = result.returncode != 0 and not printed and message and "Traceback" not in message
            expect(name, refused, f"exit {result.returncode}, {message or 'no message'}"
                   + (f", printed {printed}" if printed else ""))

    if failures:
        print(f"passive bench checks failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
