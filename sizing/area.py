#!/usr/bin/env python3
"""Layout area estimate of the bias block from its sizing, for rows area and area_stretch."""

import argparse
import math
import os
import sys
import tomllib
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from size_bias import OUTPUT, SizingError, load_design  # noqa: E402

# layout model (um)
FILL = 2.5
EDGE = 1.5
RING = 2.0
ROUTING = 0.15
RES_HEAD = 2.2
RES_SPACE = 0.48  # poly.9
CAP_BORDER = 1.0

# The sink copies follow Xsink in src/blocks/bias.rs, a 1:1:1:1:1 mirror with one reference and four outputs.
GROUPS = [
    ("NMOS core", "n", [("device", "M1", 1), ("device", "M2", 1)]),
    ("core cascode", "n", [("device", "M2c", 1)]),
    ("PMOS mirror", "p", [("device", name, 1) for name in ("M3", "M4", "M5", "M6")]),
    ("PMOS cascodes", "p", [("device", name, 1) for name in ("M3c", "M4c", "M5c", "M6c")]),
    ("cascode bias, NMOS", "n", [("device", "Mnb", 1)]),
    ("cascode bias, PMOS", "p", [("device", "Mpb", 1)]),
    ("start-up, PMOS", "p", [("device", "MSU1", 1)]),
    ("start-up, NMOS", "n", [("device", name, 1) for name in ("MSU2", "MSU3", "MSU4")]),
    ("sink rails", "n", [("sink", "M1", 1), ("sink", "M2", 4)]),
    ("sink cascodes", "n", [("sink", "M3", 1), ("sink", "M4", 4)]),
    ("MWS", "n", [("sink", "MWS", 1)]),
]

Row = namedtuple("Row", "name parts gate_um2 layout_um2")


def estimate(path=OUTPUT):
    design, _ = load_design(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        cap = data["capacitor"]["C"]
        units, unit_um = int(cap["units"]), float(cap["unit_um"])
        if units < 1 or unit_um <= 0:
            raise ValueError("units and unit_um must be positive")
    except (KeyError, TypeError, ValueError) as err:
        raise SizingError(f"{path}: [capacitor.C] has a missing or unreadable entry ({err})")

    # A device that no group takes would drop out of the total, so we refuse it.
    tables = {"device": design.devices, "sink": design.sink}
    known = {(table, name) for _, _, members in GROUPS for table, name, _ in members}
    stray = [f"[{table}.{name}]" for table in tables for name in tables[table] if (table, name) not in known]
    if stray:
        raise SizingError(f"{path}: {', '.join(stray)} is in no group of the area estimate")

    # transistor groups
    rows, wells = [], {"n": 0.0, "p": 0.0}
    for group, well, members in GROUPS:
        members = [(table, name, copies) for table, name, copies in members if name in tables[table]]
        if members:
            gate = sum(tables[table][name].area * copies for table, name, copies in members)
            layout = (math.sqrt(FILL * gate) + 2 * EDGE) ** 2
            wells[well] += layout
            parts = ", ".join((f"{copies} x " if copies > 1 else "") + ("sink " if table == "sink" else "") + name
                              for table, name, copies in members)
            rows.append(Row(group, parts, gate, layout))

    for well, label in (("n", "NMOS"), ("p", "PMOS")):
        ring = (math.sqrt(wells[well]) + 2 * RING) ** 2 - wells[well]
        rows.append(Row(f"guard ring, {label}", f"{RING:g} um around {wells[well]:.0f} um2", None, ring))

    # The resistor has one dummy body on each side, and every MIM unit has its own border.
    width, length = design.r_width, design.r_length
    resistor = (length + 2 * RES_HEAD + 2 * EDGE) * (3 * width + 2 * RES_SPACE + 2 * EDGE)
    rows.append(Row("resistor", f"res_xhigh_po {width:g} x {length:g} um", None, resistor))
    rows.append(Row("MIM capacitor", f"cap_mim_m3_1, {units} x {unit_um:g} um square", None,
                    units * (unit_um + 2 * CAP_BORDER) ** 2))

    total = sum(row.layout_um2 for row in rows)
    rows.append(Row("total", "", sum(row.gate_um2 or 0.0 for row in rows), total))
    rows.append(Row(f"total, {100 * ROUTING:g} % routing", "", None, total * (1 + ROUTING)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Layout area estimate of the bias block from its sizing.")
    parser.add_argument("sizing", nargs="?", default=OUTPUT, help="sizing file (default sizing/bias.toml)")
    args = parser.parse_args(argv)
    try:
        rows = estimate(args.sizing)
    except SizingError as err:
        print(f"area: {err}", file=sys.stderr)
        return 2

    print("| group | devices | gate area (um2) | layout (um2) |")
    print("|---|---|---:|---:|")
    for row in rows:
        gate = "" if row.gate_um2 is None else f"{row.gate_um2:.1f}"
        print(f"| {row.name} | {row.parts} | {gate} | {row.layout_um2:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
