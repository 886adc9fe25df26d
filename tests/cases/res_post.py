#!/usr/bin/env python3
"""res bench: R of rbeta against the hand value from its intent and the kit's typical resistances."""

import json
import math
import os
import re
import sys

import kit_passives

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "rbeta"
GRID_UM = 0.005


class PostError(Exception):
    pass


def figure(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as err:
        raise PostError(f"cannot read {log} ({err.strerror})")
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1:
        raise PostError(f"expected one {name} line in {log}, found {len(found)}")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise PostError(f"unparsed {name} value '{found[0].strip()}' in {log}")
    if not math.isfinite(value) or value <= 0:
        raise PostError(f"{name} is {found[0].strip()} in {log}")
    return value


def intent():
    path = os.environ.get("TONMIR_INTENT") or os.path.join(ROOT, "build", CELL, f"{CELL}.intent.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as err:
        raise PostError(f"cannot read {path} ({err.strerror})")
    except ValueError as err:
        raise PostError(f"{path} is not JSON ({err})")
    if not isinstance(data, dict):
        raise PostError(f"{path} holds no object")
    expected = {"cell": CELL, "kind": "res", "device": "res_xhigh_po"}
    for key, value in expected.items():
        if data.get(key) != value:
            raise PostError(f"{path} gives {key} {data.get(key)!r}, not {value!r}")
    for key in ["w_um", "squares", "segment_l_um"]:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PostError(f"{path} gives {key} {value!r}, not a positive number")
    segments = data.get("segments")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise PostError(f"{path} gives segments {segments!r}, not a positive whole number")

    # squares and width set the length, so the drawn length may differ only by grid rounding
    length = data["squares"] * data["w_um"] / segments
    if abs(length - data["segment_l_um"]) > GRID_UM:
        raise PostError(
            f"{path} gives segment_l_um {data['segment_l_um']}, but {data['squares']} squares of "
            f"{data['w_um']} um in {segments} segments are {length:.4f} um"
        )
    return data["w_um"], length, segments, data.get("model")


def main():
    try:
        width, length, segments, model = intent()
        measured = figure("r_ohm")
        kit = kit_passives.resistor_values()
        kit_model = kit_passives.width_model(kit, width)
        if model is not None and str(model).lower() != kit_model:
            raise PostError(f"the intent names {model} for W = {width} um, the kit {kit_model}")
        hand = segments * kit_passives.segment_ohm(kit, width, length)
    except (PostError, kit_passives.KitError) as err:
        print(f"res_post: {err}", file=sys.stderr)
        return 1

    print(f"r_hand_ohm = {hand:.1f}")
    print(f"r_err_pct = {100 * abs(measured - hand) / hand:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
