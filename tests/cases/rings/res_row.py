"""Draws a row of res_xhigh_po segments in series, with dummies tied to a p-tap at both ends."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402

SEGMENTS = 4
PITCH = 0.83
WIDTH = 0.35
BOTTOM, TOP = 0.9, 6.8
BODY = (2.975, 4.725)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("name")
    parser.add_argument("--dummies", type=int, default=2)
    parser.add_argument("--fault", choices=["none", "dummy-end-signal"], default="none")
    args = parser.parse_args()

    drawing = Drawing(args.name)
    places = ["dummy"] * args.dummies + ["R"] * SEGMENTS + ["dummy"] * args.dummies
    count = len(places)
    right = (count - 1) * PITCH + WIDTH

    # Bulk strips below and above, joined in li1 at both sides
    drawing.tap_strip(0.0, 0.1, right, 0.4)
    drawing.tap_strip(0.0, 7.3, right, 7.6)
    drawing.box("li1", -0.6, 0.1, -0.3, 7.6)
    drawing.box("li1", right + 0.3, 0.1, right + 0.6, 7.6)
    drawing.box("li1", -0.6, 0.1, 0.0, 0.4)
    drawing.box("li1", -0.6, 7.3, 0.0, 7.6)
    drawing.box("li1", right, 0.1, right + 0.6, 0.4)
    drawing.box("li1", right, 7.3, right + 0.6, 7.6)
    drawing.label("li1", "B", 0.2, 0.25)

    # Segments, each with contacted heads
    ends = []
    for place in range(count):
        x1 = place * PITCH
        x2 = x1 + WIDTH
        drawing.box("poly", x1, BOTTOM, x2, TOP)
        drawing.box("polyres", x1, BODY[0], x2, BODY[1])
        drawing.box("psdm", x1 - 0.1, BOTTOM - 0.1, x2 + 0.1, TOP + 0.1)
        for low, high in ((BOTTOM, BOTTOM + 0.6), (TOP - 0.6, TOP)):
            drawing.box("li1", x1, low, x2, high)
            drawing.cut("licon", (x1 + x2) / 2, (low + high) / 2)
        ends.append((x1, x2))

    # Series chain through the segments, bridged in li1 at alternate ends
    first = args.dummies
    last = first + SEGMENTS - 1
    for segment in range(first, last):
        low = segment % 2 != first % 2
        y1, y2 = (BOTTOM, BOTTOM + 0.3) if low else (TOP - 0.3, TOP)
        drawing.box("li1", ends[segment][0], y1, ends[segment + 1][1], y2)
    drawing.label("li1", "r0", (ends[first][0] + ends[first][1]) / 2, BOTTOM + 0.3)
    drawing.label("li1", "r1", (ends[last][0] + ends[last][1]) / 2, BOTTOM + 0.3 if SEGMENTS % 2 == 0 else TOP - 0.3)

    # Dummy ends down and up to the strips
    for place, label in enumerate(places):
        if label != "dummy":
            continue
        x1, x2 = ends[place]
        if args.fault == "dummy-end-signal" and place == last + 1:
            drawing.box("li1", ends[last][0], BOTTOM, x2, BOTTOM + 0.3)
        else:
            drawing.box("li1", x1, 0.1, x2, BOTTOM + 0.6)
        drawing.box("li1", x1, TOP - 0.6, x2, 7.6)

    intent = {
        "cell": args.name,
        "device": "res_xhigh_po",
        "bulk": "B",
        "groups": [{"name": "resistor", "dummies": args.dummies, "rows": [places]}],
    }
    drawing.write(args.out, intent)


if __name__ == "__main__":
    main()
