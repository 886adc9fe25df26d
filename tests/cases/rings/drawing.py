"""Flat SKY130 test layouts, drawn in um, written as CELL/CELL.gds with CELL/CELL.intent.json."""

import json
import os

import klayout.db as db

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
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5)}
CUT = 0.17


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def nm(self, value):
        return round(value / self.layout.dbu)

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Box(self.nm(min(x1, x2)), self.nm(min(y1, y2)), self.nm(max(x1, x2)), self.nm(max(y1, y2))))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def label(self, layer, text, x, y):
        shapes = self.top.shapes(self.layout.layer(*LABELS[layer]))
        shapes.insert(db.Text(text, db.Trans(self.nm(x), self.nm(y))))

    def tap_strip(self, x1, y1, x2, y2):
        """A p-tap with li1 on top, contacted every um."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li1", x1, y1, x2, y2)
        x = x1 + 0.25
        while x < x2 - 0.1:
            self.cut("licon", x, (y1 + y2) / 2)
            x += 1.0

    def ring(self, x1, y1, x2, y2, width=0.5, gaps=(), net="B"):
        """A p-tap guard ring of tap, li1 and met1. A gap is (layer, side, position, size)."""
        sides = {
            "bottom": (x1, y1, x2, y1 + width),
            "top": (x1, y2 - width, x2, y2),
            "left": (x1, y1, x1 + width, y2),
            "right": (x2 - width, y1, x2, y2),
        }
        for layer in ("tap", "li1", "met1"):
            for side, (bx1, by1, bx2, by2) in sides.items():
                cuts = [(where, size) for gap_layer, gap_side, where, size in gaps
                        if gap_layer == layer and gap_side == side]
                self.bar(layer, side, bx1, by1, bx2, by2, cuts)
        for bx1, by1, bx2, by2 in sides.values():
            self.box("psdm", bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)

        # Contacts along the loop, kept clear of every gap
        clear = [where for _, _, where, _ in gaps]
        for side, (bx1, by1, bx2, by2) in sides.items():
            horizontal = side in ("bottom", "top")
            start, stop = (bx1, bx2) if horizontal else (by1, by2)
            position = start + 0.25
            while position < stop - 0.2:
                if all(abs(position - where) > 0.3 for where in clear):
                    x, y = (position, (by1 + by2) / 2) if horizontal else ((bx1 + bx2) / 2, position)
                    self.cut("licon", x, y)
                    self.cut("mcon", x, y)
                position += 1.0
        self.label("met1", net, (x1 + x2) / 2, y2 - width / 2)

    def bar(self, layer, side, x1, y1, x2, y2, cuts):
        horizontal = side in ("bottom", "top")
        start = x1 if horizontal else y1
        pieces = []
        for where, size in sorted(cuts):
            pieces.append((start, where))
            start = where + size
        pieces.append((start, x2 if horizontal else y2))
        for low, high in pieces:
            if horizontal:
                self.box(layer, low, y1, high, y2)
            else:
                self.box(layer, x1, low, x2, high)

    def nest(self, dx, dy):
        """Moves every shape into a child cell placed at (dx, dy) um, leaving the top cell empty."""
        child = self.layout.create_cell(self.name + "_body")
        child.copy_shapes(self.top)
        self.top.clear_shapes()
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(self.nm(dx), self.nm(dy)))))

    def write(self, folder, intent):
        path = os.path.join(folder, self.name)
        os.makedirs(path, exist_ok=True)
        self.layout.write(os.path.join(path, self.name + ".gds"))
        with open(os.path.join(path, self.name + ".intent.json"), "w") as handle:
            json.dump(intent, handle, indent=2)
        return path
