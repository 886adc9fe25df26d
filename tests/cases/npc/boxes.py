"""Draws a flat test cell from boxes given in um on the command line, as OUT/NAME/NAME.gds.

    boxes.py OUT NAME poly:0,0,0.35,6 licon:0.08,0.08,0.27,2.08 npc:-0.095,-0.095,0.445,6.095
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rings"))
from drawing import Drawing  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("name")
    parser.add_argument("boxes", nargs="*", metavar="LAYER:X1,Y1,X2,Y2")
    args = parser.parse_args()

    drawing = Drawing(args.name)
    for text in args.boxes:
        layer, numbers = text.split(":")
        drawing.box(layer, *(float(value) for value in numbers.split(",")))
    folder = os.path.join(args.out, args.name)
    os.makedirs(folder, exist_ok=True)
    drawing.layout.write(os.path.join(folder, args.name + ".gds"))


if __name__ == "__main__":
    main()
