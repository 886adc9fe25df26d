#!/usr/bin/env python3
"""cap bench: C of cdec against the hand value from its intent and the kit's typical capacitances."""

import json
import math
import os
import re
import sys

import kit_passives

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "cdec"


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
    expected = {"cell": CELL, "kind": "cap", "device": "cap_mim_m3_1"}
    for key, value in expected.items():
        if data.get(key) != value:
            raise PostError(f"{path} gives {key} {data.get(key)!r}, not {value!r}")
    unit = data.get("unit_um")
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not unit > 0:
        raise PostError(f"{path} gives unit_um {unit!r}, not a positive number")
    units = data.get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise PostError(f"{path} gives units {units!r}, not a positive whole number")
    return unit, units


def main():
    try:
        unit, units = intent()
        measured = figure("c_ff")
        kit = kit_passives.capacitor_values()
        hand = units * kit_passives.unit_hand_ff(kit, unit, unit)
    except (PostError, kit_passives.KitError) as err:
        print(f"cap_post: {err}", file=sys.stderr)
        return 1

    print(f"c_hand_ff = {hand:.3f}")
    print(f"c_err_pct = {100 * abs(measured - hand) / hand:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
