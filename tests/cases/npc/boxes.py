"""Draws a flat test cell from boxes given in um on the command line, as OUT/NAME/NAME.gds.

    boxes.py OUT NAME poly:0,0,0.35,6 licon:0.08,0.08,0.27,2.08 npc:-0.095,-0.095,0.445,6.095
"""

import argparse
import os

import klayout.db as db

LAYERS = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "diff": (65, 20), "tap": (65, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("name")
    parser.add_argument("boxes", nargs="*", metavar="LAYER:X1,Y1,X2,Y2")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(args.name)
    for text in args.boxes:
        layer, numbers = text.split(":")
        x1, y1, x2, y2 = (round(float(value) / layout.dbu) for value in numbers.split(","))
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
    folder = os.path.join(args.out, args.name)
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, args.name + ".gds"))


if __name__ == "__main__":
    main()
