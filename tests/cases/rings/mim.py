"""Draws a MIM-like plate pair, a cell that asks for neither rings nor dummies."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("name")
    parser.add_argument("--via3", action="store_true", help="join the plates' metals with a via3 in the middle")
    parser.add_argument("--no-capm", action="store_true", help="leave out the capm under that via3")
    args = parser.parse_args()

    drawing = Drawing(args.name)
    drawing.box("met3", 0.0, 0.0, 6.0, 6.0)
    drawing.box("met4", 0.5, 0.5, 5.5, 5.5)
    if args.via3:
        if not args.no_capm:
            drawing.box("capm", 1.0, 1.0, 5.0, 5.0)
        drawing.box("via3", 2.9, 2.9, 3.1, 3.1)
    intent = {"cell": args.name, "device": "cap_mim_m3_1", "kind": "cap", "units": 1}
    drawing.write(args.out, intent)


if __name__ == "__main__":
    main()
