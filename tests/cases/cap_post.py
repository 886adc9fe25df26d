#!/usr/bin/env python3
"""cap bench: C of cdec against the hand value from its intent and the kit's typical capacitances."""

import sys

import kit_passives
from bench_post import PostError, figure, intent as read_intent, positive, whole

CELL = "cdec"


def intent():
    path, data = read_intent(CELL, "cap", "cap_mim_m3_1")
    return positive(path, data, "unit_um"), whole(path, data, "units")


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
