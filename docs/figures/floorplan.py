#!/usr/bin/env python3
"""Writes a PNG of a block's layout from its GDS with KLayout's Python module."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, drawn with a hatch
LAYERS = [
    (64, 20, 0x80a0ff, True),   # nwell
    (65, 20, 0x40c040, False),  # diff
    (65, 44, 0xc0a000, False),  # tap
    (66, 20, 0xd03030, False),  # poly
    (66, 13, 0xff80ff, True),   # poly resistor
    (67, 20, 0xa060e0, True),   # li1
    (68, 20, 0x3060ff, True),   # met1
    (69, 20, 0xe040e0, True),   # met2
    (70, 20, 0x00c0c0, True),   # met3
    (89, 44, 0x806040, True),   # capm
    (71, 20, 0x808080, True),   # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(args.gds, True)
    except RuntimeError as err:
        sys.exit(f"floorplan: {args.gds} cannot be read ({err})")
    layout = view.cellview(0).layout()
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"floorplan: {args.gds} has {len(top)} top cells, not one")
    view.clear_layers()
    for layer, datatype, colour, hatched in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if hatched else 0
        props.transparent = hatched
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top[0].dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
