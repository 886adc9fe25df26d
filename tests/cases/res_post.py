#!/usr/bin/env python3
"""res bench: R of rbeta against the hand value from its intent and the kit's typical resistances."""

import sys

import kit_passives
from bench_post import PostError, figure, intent as read_intent, positive, whole

CELL = "rbeta"
GRID_UM = 0.005


def intent():
    path, data = read_intent(CELL, "res", "res_xhigh_po")
    for key in ["w_um", "squares", "segment_l_um"]:
        positive(path, data, key)
    segments = whole(path, data, "segments")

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
