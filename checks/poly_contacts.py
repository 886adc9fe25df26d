#!/usr/bin/env python3
"""NPC around every contact on poly (licon.15), on a cell's GDS with KLayout.

signoff's KLayout deck has no licon.15, and Magic reads a res_xhigh_po terminal as one contact area
whatever slots it holds, so neither sees a contact slot that sits too near the edge of NPC. This
check reads the flattened GDS of each cell folder (NAME/NAME.gds, top cell NAME) and fails where NPC
encloses a licon on poly by less than 0.1 um, or does not hold it at all.
"""

import argparse
import os
import sys

import klayout.db as db

from layout_input import InputError, plural, read_layout

PROG = "poly_contacts"
RULE = "licon.15"
ENCLOSURE_UM = 0.1
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
SHOWN = 3


def flat(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def short_contacts(layout, top):
    """Contacts on poly, and those of them that NPC encloses by less than the rule asks."""
    poly = flat(layout, top, POLY)
    licon = flat(layout, top, LICON)
    npc = flat(layout, top, NPC)
    contacts = licon.interacting(poly)
    distance = round(ENCLOSURE_UM / layout.dbu)
    near = npc.enclosing_check(contacts, distance, False, db.Metrics.Euclidian)
    short = contacts.interacting(near.second_edges()) + contacts.not_inside(npc)
    return contacts, short.merged()


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def check_cell(name, gds):
    """Returns the exit status for one cell and prints its line."""
    def say(text):
        print(f"{PROG}: {name}: {text}")

    try:
        layout, top = read_layout(gds, name)
    except InputError as error:
        say(str(error))
        return 2
    try:
        contacts, short = short_contacts(layout, top)
    except Exception as error:
        # A crash is never a pass.
        say(f"check stopped: {type(error).__name__}: {error}")
        return 1
    count = contacts.count()
    if short.is_empty():
        if count == 0:
            say("ok, no contacts on poly")
        else:
            say(f"ok, NPC encloses {'the one contact' if count == 1 else f'each of {count} contacts'} on poly"
                f" by {ENCLOSURE_UM} um or more")
        return 0
    boxes = sorted((polygon.bbox() for polygon in short.each()), key=lambda box: (box.bottom, box.left))
    places = ", ".join(place(box, layout.dbu) for box in boxes[:SHOWN])
    more = f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else ""
    say(f"{RULE}: NPC encloses {len(boxes)} of {plural(count, 'contact')} on poly by less than {ENCLOSURE_UM} um,"
        f" at {places}{more}")
    return 1


def main():
    parser = argparse.ArgumentParser(prog=PROG, description="NPC enclosure of contacts on poly (licon.15).")
    parser.add_argument("dirs", nargs="+", metavar="DIR", help="cell folder holding NAME.gds")
    args = parser.parse_args()
    status = 0
    for folder in args.dirs:
        name = os.path.basename(os.path.normpath(folder))
        status = max(status, check_cell(name, os.path.join(folder, name + ".gds")))
    return status


if __name__ == "__main__":
    sys.exit(main())
