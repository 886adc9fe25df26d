#!/usr/bin/env python3
"""Guard rings and row dummies of a TONMIR cell, proved on its GDS with KLayout's own connectivity."""

import argparse
import json
import os
import sys

import klayout.db as db

from layout_input import InputError, plural, read_layout

PROG = "rings_dummies"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
RING_LAYERS = ["li1", "met1"]
RING_KINDS = ("ptap", "ntap")

ROW_GAP_UM = 3.0
FRAME_MARGIN_UM = 1.0
PROBE_STEP = 2


class Place:
    """One gate or resistor body of a layout row."""

    def __init__(self, kind, box, tied, gate, sides, tapped=False):
        self.kind = kind
        self.box = box
        self.tied = tied
        self.gate = gate
        self.sides = sides
        self.tapped = tapped


class Cell:
    def __init__(self, layout, top):
        # Net shapes of a subcircuit come back in its own coordinates, so the cell is
        # flattened in memory first and every net lives in the top circuit.
        top.flatten(False)
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.flat = {}
        for name, spec in LAYERS.items():
            index = layout.layer(*spec)
            self.flat[name] = db.Region(top.begin_shapes_rec(index)).merged()
        self.ptap = (self.flat["tap"] & self.flat["psdm"]).merged()
        self.ntap = (self.flat["tap"] & self.flat["nsdm"]).merged()
        self.extract()

    def extract(self):
        layout = self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        deep = {}
        for name, spec in LAYERS.items():
            deep[name] = l2n.make_polygon_layer(layout.layer(*spec), name)

        # Device layers
        deep["sd"] = deep["diff"] - deep["poly"]
        l2n.register(deep["sd"], "sd")
        deep["poly_wire"] = deep["poly"] - deep["polyres"]
        l2n.register(deep["poly_wire"], "poly_wire")

        # A via3 on a MIM's capm lands on the top plate, not on the met3 under it
        deep["via3_met3"] = deep["via3"] - deep["capm"]
        l2n.register(deep["via3_met3"], "via3_met3")

        # Conductors and contacts
        for lower in ("sd", "tap", "poly_wire"):
            l2n.connect(deep[lower])
            l2n.connect(deep[lower], deep["licon"])
        l2n.connect(deep["licon"])
        l2n.connect(deep["licon"], deep["li1"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(deep[lower])
            if (lower, upper) != ("met3", "via3"):
                l2n.connect(deep[lower], deep[upper])
        l2n.connect(deep["met3"], deep["via3_met3"])
        l2n.connect(deep["via3_met3"], deep["via3"])
        l2n.connect(deep[STACK[-1]])

        # Net names from labels
        for name, spec in LABELS.items():
            texts = l2n.make_text_layer(layout.layer(*spec), name + "_label")
            l2n.connect(deep[name], texts)

        l2n.extract_netlist()
        self.l2n = l2n
        self.deep = deep

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.deep[layer], point)

    def net_shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.deep[layer], True).merged()

    def reaches(self, net, taps):
        if net is None:
            return False
        return not (self.net_shapes(net, "tap") & taps).is_empty()


def net_key(net):
    return None if net is None else net.cluster_id


def net_label(net):
    if net is None:
        return "no net"
    return net.expanded_name()


def net_names(net):
    if net is None or not net.name:
        return set()
    return {name.strip() for name in net.name.split(",")}


def on_bulk(net, bulk):
    return not bulk or bulk in net_names(net)


def inner_point(polygon):
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    part = polygon.decompose_convex()[0]
    return part.bbox().center()


# Inputs

def read_intent(path):
    try:
        with open(path) as handle:
            intent = json.load(handle)
    except OSError as error:
        raise InputError(f"cannot read intent {path}: {error.strerror}")
    except (ValueError, UnicodeDecodeError) as error:
        raise InputError(f"intent {path} is not JSON: {error}")
    if not isinstance(intent, dict):
        raise InputError(f"intent {path} is not a JSON object")
    check_intent(intent, path)
    return intent


def check_intent(intent, path):
    def bad(what):
        raise InputError(f"intent {path}: {what}")

    groups = intent.get("groups", [])
    rings = intent.get("rings", [])
    if not isinstance(groups, list) or not isinstance(rings, list):
        bad("groups and rings must be lists")
    if not isinstance(intent.get("bulk", ""), str):
        bad("bulk is not a net name")

    for ring in rings:
        if not isinstance(ring, dict):
            bad("a ring is not an object")
        if ring.get("kind") not in RING_KINDS:
            bad(f"ring kind {ring.get('kind')!r} is neither ptap nor ntap")
        if not isinstance(ring.get("net"), str):
            bad("a ring has no net")
        if "area_um" in ring:
            area = ring["area_um"]
            if not isinstance(area, list) or len(area) != 4 \
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in area) \
                    or area[0] >= area[2] or area[1] >= area[3]:
                bad(f"ring {ring['net']} has an area_um that is not [x0, y0, x1, y1] with x0 < x1 and y0 < y1")

    for group in groups:
        if not isinstance(group, dict) or not isinstance(group.get("name"), str):
            bad("a group has no name")
        name = group["name"]
        dummies = group.get("dummies")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
            bad(f"group {name} has no dummy count")
        device = group.get("device", intent.get("device"))
        if not isinstance(device, str):
            bad(f"group {name} has no device")
        rows = group.get("rows")
        if not isinstance(rows, list) or not rows:
            bad(f"group {name} has no rows")
        for row in rows:
            if not isinstance(row, list) or not row or not all(isinstance(label, str) for label in row):
                bad(f"group {name} has a row that is not a list of labels")
        if device.startswith("res_"):
            continue
        devices = group.get("devices")
        if not isinstance(devices, list):
            bad(f"group {name} has no devices")
        gates = {}
        for entry in devices:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                    or not isinstance(entry.get("gate"), str):
                bad(f"group {name} has a device without a name or gate")
            gates[entry["name"]] = entry["gate"]
        for row in rows:
            for label in row:
                if label != "dummy" and label not in gates:
                    bad(f"group {name} places {label}, which is not one of its devices")


# Guard rings

def guarded_shapes(cell, ring_polygon, outer_polygons):
    shapes = cell.flat["diff"] + cell.flat["poly"] + cell.flat["tap"]
    shapes -= db.Region(ring_polygon)
    for polygon in outer_polygons:
        shapes -= db.Region(polygon)
    return shapes.merged()


def largest(region):
    polygons = list(region.each())
    if not polygons:
        return None
    return max(polygons, key=lambda polygon: polygon.bbox().area())


def bar_width(region):
    """Width of a loop's bars, exact for a rectangular ring of even width."""
    return round(2 * region.area() / region.perimeter())


def exterior_of(loop, frame):
    outside = db.Region(frame) - loop
    border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    return outside, outside.interacting(border)


def closing(region, size):
    return region.sized(size).sized(-size).merged()


def filled(region):
    return db.Region([db.Polygon(list(polygon.each_point_hull())) for polygon in region.each()]).merged()


def outline_inside(polygon):
    """Inside of a tap loop's outline less one bar width, with inlets narrower than its smaller side bridged.

    A cut in the loop opens an inlet. Where an inner strip joins the loop and splits its hole, the far
    part may hold no cells to leak through the cut, so the loop is made to hold this area as well.
    """
    box = polygon.bbox()
    outline = filled(closing(filled(db.Region(polygon)), min(box.width(), box.height()) // 2))
    return outline.sized(-bar_width(db.Region(polygon)))


def loop_gaps(loop, guarded, frame):
    """Where the guarded shapes are not held by the loop, as (spot, "open" or "outside") pairs."""
    region = db.Region(loop)
    exterior = exterior_of(region, frame)[1]
    leaks = guarded & exterior
    if leaks.is_empty():
        return []

    # Find the least closing that shuts the loop. What it adds, where it meets both the
    # outside and the inside, is the cut. Notches of the loop's own outline are left out.
    def shut(size):
        return (guarded & exterior_of(closing(region, size), frame)[1]).is_empty()

    guard_box = guarded.bbox()
    limit = min(guard_box.width(), guard_box.height()) // 2 - 1
    size = 1
    while size <= limit and not shut(size):
        size *= 2
    if size <= limit:
        low = size // 2
        while size - low > 1:
            middle = (low + size) // 2
            if shut(middle):
                size = middle
            else:
                low = middle
        closed = closing(region, size)
        closed_outside, closed_exterior = exterior_of(closed, frame)
        inside = closed_outside - closed_exterior
        spots = []
        for fill in (closed - region).each():
            piece = db.Region(fill)
            touch = piece.sized(1)
            if (touch & closed_exterior).is_empty():
                continue
            if not (touch & inside).is_empty():
                spots.append(fill.bbox().center())
                continue

            # A closing wide enough to shut the cut can also fill a narrow part of the inside
            # whole. The cut is then what the fill adds beyond the guarded shapes, at the outside.
            if not (piece & guarded).is_empty():
                mouth = (piece - guarded).interacting(closed_exterior.sized(1))
                spots.extend(inner_point(part) for part in mouth.each())
        if spots:
            return [(spot, "open") for spot in spots]

    # A loop of its own that some cells lie beyond
    if loop.holes() > 0:
        return [(inner_point(leak), "outside") for leak in leaks.each()]

    # A wide opening: the part of the loop's bounding frame, one bar wide, that the loop does not
    # cover. Slivers thinner than half a bar are left out, because bars often end short of the
    # frame by a few tens of nm.
    width = max(4, bar_width(region))
    box = loop.bbox()
    frame_band = db.Region(box) - db.Region(box.enlarged(-width, -width))
    uncovered = (frame_band - region).sized(-(width // 4)).sized(width // 4)
    spots = [inner_point(gap) for gap in uncovered.each()]
    if not spots:
        spots = [inner_point(next(leaks.each()))]
    return [(spot, "open") for spot in spots]


def gap_message(cell, title, layer, spot, how):
    if how == "outside":
        return f"{title} in {layer} leaves the cells at {cell.um(spot)} um outside its loop"
    return f"{title} is open in {layer} near {cell.um(spot)} um"


def check_rings(cell, intent, fail):
    rings = intent.get("rings", [])
    if not rings:
        return 0
    taps = {"ptap": cell.ptap, "ntap": cell.ntap}
    candidates = {
        kind: sorted(region.each(), key=lambda polygon: polygon.bbox().area(), reverse=True)
        for kind, region in taps.items()
    }

    chosen = []
    for ring in rings:
        pool = candidates[ring["kind"]]
        chosen.append(pool.pop(0) if pool else None)

    everything = cell.top.bbox()
    frame = everything.enlarged(round(FRAME_MARGIN_UM / cell.dbu))
    closed = 0
    for ring, polygon in zip(rings, chosen):
        title = f"ring {ring['net']} ({ring['kind']})"
        if polygon is None:
            fail(f"{title} is missing: the cell has no {ring['kind']}")
            continue
        outers = [other for other in chosen
                  if other is not None and other is not polygon and polygon.bbox().inside(other.bbox())]
        guarded = guarded_shapes(cell, polygon, outers)
        if "area_um" in ring:
            # a ring of a block guards only its own region's cells
            x0, y0, x1, y1 = (round(v / cell.dbu) for v in ring["area_um"])
            guarded &= db.Region(db.Box(x0, y0, x1, y1))
        if guarded.is_empty():
            fail(f"{title} has no cells inside it")
            continue

        failures = 0
        for spot, how in loop_gaps(polygon, (guarded + outline_inside(polygon)).merged(), frame):
            fail(gap_message(cell, title, "tap", spot, how))
            failures += 1

        # The metal loops must also hold the inside of a closed tap loop, less one bar width, so a
        # cut stays visible where an inner strap joins the metal loop and shuts the cells off.
        target = guarded
        if failures == 0:
            inside = db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
            target = (guarded + inside.sized(-bar_width(db.Region(polygon)))).merged()

        net = cell.net_at("tap", inner_point(polygon))
        if net is None:
            fail(f"{title} has no net on its tap at {cell.um(inner_point(polygon))} um")
            continue
        if ring["net"] not in net_names(net):
            fail(f"{title} is on net {net_label(net)}, not {ring['net']}")
            failures += 1

        for layer in RING_LAYERS:
            loop = largest(cell.net_shapes(net, layer))
            if loop is None:
                fail(f"{title} is open in {layer}: its net has no {layer}")
                failures += 1
                continue
            for spot, how in loop_gaps(loop, target, frame):
                fail(gap_message(cell, title, layer, spot, how))
                failures += 1

        if failures == 0:
            closed += 1
    return closed


# Layout rows

def mos_places(cell, bulk):
    gates = (cell.flat["poly"] & cell.flat["diff"]).merged()
    nmos = {polygon.bbox() for polygon in gates.overlapping(cell.flat["nsdm"]).each()}
    pmos = {polygon.bbox() for polygon in gates.overlapping(cell.flat["psdm"]).each()}
    places = []
    for polygon in gates.each():
        box = polygon.bbox()
        if box in nmos and box not in pmos:
            kind, body = "n", cell.ptap
        elif box in pmos and box not in nmos:
            kind, body = "p", cell.ntap
        else:
            kind, body = "?", None
        center = inner_point(polygon)
        gate = cell.net_at("poly_wire", center)
        tapped = body is not None and cell.reaches(gate, body)
        tied = tapped and on_bulk(gate, bulk)
        left = cell.net_at("sd", db.Point(box.left - PROBE_STEP, center.y))
        right = cell.net_at("sd", db.Point(box.right + PROBE_STEP, center.y))
        places.append(Place(kind, box, tied, gate, (left, right), tapped))
    return places


def resistor_places(cell, bulk):
    bodies = (cell.flat["poly"] & cell.flat["polyres"]).merged()
    in_nwell = {polygon.bbox() for polygon in bodies.overlapping(cell.flat["nwell"]).each()}
    places = []
    for polygon in bodies.each():
        box = polygon.bbox()
        body = cell.ntap if box in in_nwell else cell.ptap
        center = box.center()
        ends = (cell.net_at("poly_wire", db.Point(center.x, box.bottom - PROBE_STEP)),
                cell.net_at("poly_wire", db.Point(center.x, box.top + PROBE_STEP)))
        if ends == (None, None):
            ends = (cell.net_at("poly_wire", db.Point(box.left - PROBE_STEP, center.y)),
                    cell.net_at("poly_wire", db.Point(box.right + PROBE_STEP, center.y)))
        tied = all(cell.reaches(end, body) and on_bulk(end, bulk) for end in ends)
        places.append(Place("r", box, tied, None, ends))
    return places


def layout_rows(cell, places):
    spans = {}
    for place in places:
        spans.setdefault((place.kind, place.box.bottom, place.box.top), []).append(place)
    gap = round(ROW_GAP_UM / cell.dbu)
    rows = []
    for key in sorted(spans, key=lambda key: (key[1], key[0])):
        members = sorted(spans[key], key=lambda place: place.box.left)
        row = [members[0]]
        for place in members[1:]:
            if place.box.left - row[-1].box.right > gap:
                rows.append(row)
                row = []
            row.append(place)
        rows.append(row)
    return rows


# Matching intent rows to layout rows

def group_kind(intent, group):
    device = group.get("device", intent.get("device"))
    if device.startswith("res_"):
        return "r"
    if "nfet" in device:
        return "n"
    if "pfet" in device:
        return "p"
    return None


def end_runs(flags):
    low = 0
    while low < len(flags) and flags[low]:
        low += 1
    high = len(flags)
    while high > low and flags[high - 1]:
        high -= 1
    return low, high


def agreement(labels, places, gates):
    """Name-agreement score when labels and places agree position by position, else None."""
    forward, backward = {}, {}
    score = 0
    for label, place in zip(labels, places):
        dummy = label == "dummy"
        if dummy != place.tied:
            return None
        if dummy or gates is None:
            continue
        if place.gate is None:
            return None
        name, key = gates[label], net_key(place.gate)
        if forward.setdefault(name, key) != key or backward.setdefault(key, name) != name:
            return None
        if name in net_names(place.gate):
            score += 1
    return score


def match_rows(intent, rows):
    wanted = []
    for group in intent.get("groups", []):
        kind = group_kind(intent, group)
        gates = None if kind == "r" else {device["name"]: device["gate"] for device in group["devices"]}
        for number, labels in enumerate(group["rows"], 1):
            wanted.append((group, number, labels, kind, gates))

    matches = {}
    claimed = set()

    def compatible(kind, row):
        return kind is None or all(place.kind == kind for place in row)

    def assign(candidates):
        candidates.sort(key=lambda item: (-item[0], item[1], item[2]))
        for _, want, index in candidates:
            if want in matches or index in claimed:
                continue
            matches[want] = index
            claimed.add(index)

    # Pass 1: cores without their end dummies
    candidates = []
    for want, (group, number, labels, kind, gates) in enumerate(wanted):
        low, high = end_runs([label == "dummy" for label in labels])
        for index, row in enumerate(rows):
            if not compatible(kind, row):
                continue
            row_low, row_high = end_runs([place.tied for place in row])
            if high - low != row_high - row_low:
                continue
            score = agreement(labels[low:high], row[row_low:row_high], gates)
            if score is not None:
                candidates.append((score, want, index))
    assign(candidates)

    # Pass 2: rows of equal length whose interiors agree
    candidates = []
    for want, (group, number, labels, kind, gates) in enumerate(wanted):
        if want in matches:
            continue
        ends = group["dummies"]
        if len(labels) < 2 * ends:
            continue
        for index, row in enumerate(rows):
            if index in claimed or len(row) != len(labels) or not compatible(kind, row):
                continue
            score = agreement(labels[ends:len(labels) - ends], row[ends:len(row) - ends], gates)
            if score is not None:
                candidates.append((score, want, index))
    assign(candidates)

    return wanted, matches


def nearest_differences(labels, kind, rows, claimed):
    """Places where the closest unclaimed layout row of the same length disagrees on the dummies,
    or None when there is no such row."""
    best = None
    for index, row in enumerate(rows):
        if index in claimed or len(row) != len(labels):
            continue
        if kind is not None and any(place.kind != kind for place in row):
            continue
        differences = [(position, label, place) for position, (label, place) in enumerate(zip(labels, row))
                       if (label == "dummy") != place.tied]
        if best is None or len(differences) < len(best):
            best = differences
    return best


def describe(cell, place, bulk):
    where = cell.um(place.box.center())
    if place.kind == "r":
        return f"resistor at {where} um with ends on {net_label(place.sides[0])} and {net_label(place.sides[1])}"
    text = f"gate at {where} um in poly on net {net_label(place.gate)}"
    if place.tapped and not place.tied:
        text += f", which reaches a tap but is not the bulk net {bulk}"
    return text


def check_dummies(cell, intent, fail):
    if not intent.get("groups"):
        return 0
    bulk = intent.get("bulk")
    places = mos_places(cell, bulk)
    for place in places:
        if place.kind == "?":
            fail(f"gate at {cell.um(place.box.center())} um has not exactly one of nsdm and psdm over it")
    rows = layout_rows(cell, places + resistor_places(cell, bulk))
    wanted, matches = match_rows(intent, rows)

    good = 0
    for want, (group, number, labels, kind, gates) in enumerate(wanted):
        title = f"group {group['name']} row {number}"
        asked = group["dummies"]
        if want not in matches:
            fail(f"{title}: no layout row matches it ({plural(len(labels), 'place')}, "
                 f"{plural(asked, 'dummy')} asked at each end)")
            differences = nearest_differences(labels, kind, rows, matches.values())
            if differences == []:
                fail(f"{title}: a layout row has its dummies in place, but its gate nets do not map "
                     f"one to one onto the gates of {group['name']}")
            for index, label, place in differences or []:
                asked_for = "a dummy" if label == "dummy" else f"device {label}"
                tie = "is not" if label == "dummy" else "is"
                fail(f"{title}: place {index + 1} is {asked_for} in the intent, "
                     f"but the {describe(cell, place, bulk)} {tie} tied to the bulk")
            continue
        row = rows[matches[want]]
        failures = 0

        for side, places in (("left", row), ("right", row[::-1])):
            count = end_runs([place.tied for place in places])[0]
            if count >= asked:
                continue
            failures += 1
            if count < len(places):
                fail(f"{title}: {count} of {asked} dummies tied to the bulk at the {side} end "
                     f"(the next place is the {describe(cell, places[count], bulk)})")
            else:
                fail(f"{title}: {count} of {asked} dummies tied to the bulk at the {side} end")

        if len(row) != len(labels):
            failures += 1
            fail(f"{title}: {len(row)} places in the layout, {len(labels)} in the intent")

        for place in row:
            if not place.tied:
                continue
            left, right = place.sides
            where = cell.um(place.box.center())
            if left is None and right is None:
                failures += 1
                fail(f"{title}: dummy at {where} um has no diffusion on either side")
            elif left is None or right is None:
                failures += 1
                fail(f"{title}: dummy at {where} um has diffusion on one side only")
            elif net_key(left) != net_key(right):
                failures += 1
                layer = "poly" if place.kind == "r" else "diff"
                fail(f"{title}: dummy at {where} um joins nets {net_label(left)} and {net_label(right)} in {layer}")

        if failures == 0:
            good += 1
    return good


# Driver

def check_cell(name, gds, intent_path):
    """Returns the exit status for one cell and prints its lines."""
    def say(text):
        print(f"{PROG}: {name}: {text}")

    try:
        intent = read_intent(intent_path)
        cell_name = intent.get("cell", name)
        if not isinstance(cell_name, str):
            raise InputError(f"intent {intent_path}: cell is not a name")
        layout, top = read_layout(gds, cell_name)
    except InputError as error:
        say(str(error))
        return 2

    failures = []
    try:
        cell = Cell(layout, top)
        rings = check_rings(cell, intent, failures.append)
        rows = check_dummies(cell, intent, failures.append)
    except Exception as error:
        # A crash is never a pass. Name it and fail this cell, then go on with the others.
        failures.append(f"check stopped: {type(error).__name__}: {error}")
    for text in failures:
        say(text)
    if failures:
        return 1

    if not intent.get("rings") and not intent.get("groups"):
        say("ok, no rings or matched groups asked")
        return 0
    ring_text = f"{plural(rings, 'ring')} closed" if intent.get("rings") else "no rings asked"
    row_text = f"{plural(rows, 'row')} with their dummies" if intent.get("groups") else "no rows asked"
    say(f"ok, {ring_text}, {row_text}")
    return 0


def main():
    parser = argparse.ArgumentParser(prog=PROG, description="Prove guard rings and row dummies on a cell's GDS.")
    parser.add_argument("dirs", nargs="*", metavar="DIR", help="cell folder holding NAME.gds and NAME.intent.json")
    parser.add_argument("--gds", help="GDS of one cell")
    parser.add_argument("--intent", help="intent file of that cell")
    args = parser.parse_args()

    cells = []
    for folder in args.dirs:
        name = os.path.basename(os.path.normpath(folder))
        cells.append((name, os.path.join(folder, name + ".gds"), os.path.join(folder, name + ".intent.json")))
    if args.gds or args.intent:
        if not (args.gds and args.intent):
            parser.error("--gds and --intent go together")
        name = os.path.splitext(os.path.basename(args.gds))[0]
        cells.append((name, args.gds, args.intent))
    if not cells:
        parser.error("no cell given")

    status = 0
    for name, gds, intent in cells:
        status = max(status, check_cell(name, gds, intent))
    return status


if __name__ == "__main__":
    sys.exit(main())
