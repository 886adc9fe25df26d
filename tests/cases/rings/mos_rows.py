"""Draws NMOS rows in ABBA order with dummies, a p-tap strip per row and an optional guard ring."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

CORE = [0, 0, 1, 1, 1, 1, 0, 0]
ROW_PITCH = 8.0


def parse_group(text):
    name, asked, left, right = text.split(":")
    return name, int(asked), int(left), int(right)


def parse_gap(text):
    layer, side, size = text.split(":")
    return layer, side, int(size) / 1000


def draw_row(drawing, index, x0, y0, group, fault, second_strip):
    name, asked, left, right = group
    devices = list("ABCDEFGH"[2 * index:2 * index + 2])
    source = "S" if index == 0 else f"S{index}"
    places = ["dummy"] * left + [devices[d] for d in CORE] + ["dummy"] * right
    count = len(places)
    end = x0 + count + 0.5

    # Straps
    gate_strap = {device: y0 + 2.0 + 0.6 * number for number, device in enumerate(devices)}
    drain_strap = {device: y0 - 1.35 - 0.6 * number for number, device in enumerate(devices)}
    source_strap = y0 - 0.75
    for device in devices:
        drawing.box("met1", x0 - 0.2, gate_strap[device], end + 0.2, gate_strap[device] + 0.3)
        drawing.label("met1", "G" + device, x0, gate_strap[device] + 0.15)
        drawing.box("met1", x0 - 0.2, drain_strap[device], end + 0.2, drain_strap[device] + 0.3)
        drawing.label("met1", "D" + device, x0, drain_strap[device] + 0.15)
    drawing.box("met1", x0 - 0.2, source_strap, end + 0.2, source_strap + 0.3)
    drawing.label("met1", source, x0, source_strap + 0.15)
    tap_low, tap_high = y0 + 3.3, y0 + 3.7
    drawing.tap_strip(x0 - 0.2, tap_low, end + 0.2, tap_high)
    drawing.label("li1", "B", x0, (tap_low + tap_high) / 2)

    # A p-tap strip of its own beside the first gate head, off the bulk
    if second_strip:
        drawing.tap_strip(x0 - 0.95, y0 + 1.2, x0 - 0.45, y0 + 1.6)
        drawing.label("li1", "VSUB2", x0 - 0.7, y0 + 1.4)

    # Diffusion
    start = x0 + 0.5 if fault == "dummy-one-side" else x0
    drawing.box("diff", start, y0, end, y0 + 1.0)
    drawing.box("nsdm", start - 0.125, y0 - 0.125, end + 0.125, y0 + 1.125)

    # Gates, each with a contacted head
    for place, label in enumerate(places):
        x = x0 + place + 0.75
        drawing.box("poly", x - 0.25, y0 - 0.15, x + 0.25, y0 + 1.6)
        drawing.cut("licon", x, y0 + 1.4)
        drawing.box("li1", x - 0.15, y0 + 1.25, x + 0.15, y0 + 1.55)
        if label != "dummy" or (fault == "dummy-gate-signal" and place == 0):
            device = devices[0] if label == "dummy" else label
            strap = gate_strap[device] + 0.15
            drawing.box("li1", x - 0.085, y0 + 1.25, x + 0.085, strap + 0.085)
            drawing.cut("mcon", x, strap)
        elif fault == "dummy-gate-second-strip" and place == 0:
            drawing.box("li1", x0 - 0.45, y0 + 1.25, x, y0 + 1.55)
        else:
            drawing.box("li1", x - 0.085, y0 + 1.25, x + 0.085, tap_high)

    # Source and drain columns
    core = places[left:left + len(CORE)]
    for column in range(count + 1):
        if fault == "dummy-one-side" and column == 0:
            continue
        inner = column - left
        if 0 < inner < len(CORE) and inner % 2 == 1:
            strap = drain_strap[core[inner]]
        else:
            strap = source_strap
        if fault == "dummy-split" and column == 0 and left > 0:
            strap = drain_strap[devices[0]]
        x = x0 + column + 0.25
        drawing.cut("licon", x, y0 + 0.5)
        drawing.box("li1", x - 0.085, strap + 0.065, x + 0.085, y0 + 0.9)
        drawing.cut("mcon", x, strap + 0.15)

    intent = {
        "name": name,
        "dummies": asked,
        "devices": [
            {"name": device, "gate": "G" + device, "drain": "D" + device, "source": source, "fingers": 4}
            for device in devices
        ],
        "rows": [["dummy"] * asked + [devices[d] for d in CORE] + ["dummy"] * asked],
    }
    return intent, end, (tap_low, tap_high)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("name")
    parser.add_argument("--group", action="append", type=parse_group, required=True,
                        help="NAME:ASKED:LEFT:RIGHT, dummies asked at each end and drawn at each end")
    parser.add_argument("--beside", type=float,
                        help="put the rows side by side, this far apart gate to gate (um)")
    parser.add_argument("--ring", action="store_true", help="draw a p-tap guard ring on B")
    parser.add_argument("--ring-rows", type=int, help="ring only the first this many stacked rows")
    parser.add_argument("--gap", action="append", type=parse_gap, default=[],
                        help="LAYER:SIDE:NM, a cut across one side of the ring")
    parser.add_argument("--nested", action="store_true", help="draw everything in a child cell, placed off the origin")
    parser.add_argument("--merge-strips", action="store_true",
                        help="run the ringed rows' tap strips into the ring's tap, splitting its hole")
    parser.add_argument("--second-strip", action="store_true",
                        help="draw a p-tap strip labelled VSUB2 beside the first row, apart from B")
    parser.add_argument("--fault", default="none",
                        choices=["none", "dummy-gate-signal", "dummy-split", "dummy-gate-second-strip",
                                 "dummy-one-side"])
    args = parser.parse_args()

    drawing = Drawing(args.name)
    groups = []
    strips = []
    x0 = y0 = 0.0
    right_edge = 0.0
    for index, group in enumerate(args.group):
        fault = args.fault if index == 0 else "none"
        second_strip = index == 0 and (args.second_strip or fault == "dummy-gate-second-strip")
        intent, end, strip = draw_row(drawing, index, x0, y0, group, fault, second_strip)
        groups.append(intent)
        strips.append(strip)
        right_edge = max(right_edge, end)
        if args.beside is None:
            y0 += ROW_PITCH
        else:
            x0 = end - 1.0 + args.beside

    intent = {"cell": args.name, "device": "nfet_01v8", "bulk": "B", "groups": groups}

    if args.ring:
        inside = strips[:args.ring_rows]
        x1, x2 = -1.5, right_edge + 1.5
        y1, y2 = -3.0, max(high for _, high in inside) + 2.0
        middle = {"bottom": (x1 + x2) / 2, "top": (x1 + x2) / 2, "left": (y1 + y2) / 2, "right": (y1 + y2) / 2}
        gaps = [(layer, side, middle[side], size) for layer, side, size in args.gap]
        drawing.ring(x1, y1, x2, y2, gaps=gaps)

        # Row tap strips joined to the ring in li1, and in tap when asked
        for low, high in inside:
            drawing.box("li1", x1 + 0.25, low, x2 - 0.25, high)
            if args.merge_strips:
                drawing.box("tap", x1 + 0.25, low, x2 - 0.25, high)
                drawing.box("psdm", x1 + 0.125, low - 0.125, x2 - 0.125, high + 0.125)
        intent["rings"] = [{"kind": "ptap", "net": "B", "guards": args.name}]

    if args.nested:
        drawing.nest(7.0, 3.0)
    drawing.write(args.out, intent)


if __name__ == "__main__":
    main()
