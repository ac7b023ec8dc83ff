import os

import pya


BUILD = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout")

# LAYERS
LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
}
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# DRAWING RULES
WIRE = 0.30                         # Metal1 to Metal4 wires
TRACK = 0.80                        # pitch of the Metal2 tracks beside a row
STRIPE = 0.16                       # source and drain Metal1 of the PCells
HEAD = 0.42                         # gate contact centre beyond the active area
PAD = 0.16                          # half height of gate pads and bars
TM1 = 1.64                          # TopMetal1 minimum width


def size(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def write(self):
        path = os.path.join(BUILD, f"{self.top.name}.gds")
        os.makedirs(BUILD, exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.2f} um by {box.height():.2f} um, "
              f"{box.width() * box.height():.0f} um2, {os.path.relpath(path)}")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        index = self.layout.layer(LAYERS[layer][0], TEXT)
        self.top.shapes(index).insert(pya.DText(text, x, y))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"no PCell {name}: KLAYOUT_PATH must point at the kit's libs.tech/klayout")
        return cell

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def hline(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, bottom, top):
        # The stack's own pads are too small for Via1 end caps and for the
        # minimum area of a landing pad, so every level gets a pad of its own.
        lower, upper = METALS.index(bottom), METALS.index(top)
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
        for index in range(lower, min(upper, 4) + 1):
            half = 0.15 if index in (lower, upper) else 0.20
            rise = 0.005 if index == 0 else 0.0
            self.box(METALS[index], x - half, y - half - rise, x + half, y + half + rise)


class Row:
    def __init__(self, drawing, kind, width, length, gates, x, y):
        self.drawing = drawing
        self.gates = gates
        self.ng = len(gates)
        self.wf = width
        self.l = length
        self.x = x
        self.y = y
        self.pitch = length + 0.38
        self.width = self.ng * self.pitch + 0.30
        self.top = y + width
        drawing.place(drawing.pcell(kind, w=size(width * self.ng), l=size(length), ng=str(self.ng)), x, y)

    @property
    def right(self):
        return self.x + self.width

    def sx(self, k):
        return self.x + 0.15 + k * self.pitch

    def gx(self, k):
        return self.x + 0.34 + self.l / 2 + k * self.pitch

    def head_y(self, side):
        return self.top + HEAD if side > 0 else self.y - HEAD

    def head(self, k, side):
        # Cnt.j forbids a contact on poly over the active area, so each
        # gate gets its contact beyond the end that the PCell leaves open.
        d = self.drawing
        x, y = self.gx(k), self.head_y(side)
        half = max(self.l, 0.30) / 2
        if side > 0:
            d.box("GatPoly", x - half, self.top + 0.10, x + half, y + 0.15)
        else:
            d.box("GatPoly", x - half, y - 0.15, x + half, self.y - 0.10)
        d.place(d.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
        d.box("Metal1", x - 0.15, y - PAD, x + 0.15, y + PAD)
        return x, y

    def bar(self, ks, side):
        for k in ks:
            self.head(k, side)
        y = self.head_y(side)
        self.drawing.box("Metal1", self.gx(min(ks)) - 0.15, y - PAD, self.gx(max(ks)) + 0.15, y + PAD)
        return (self.gx(min(ks)) + self.gx(max(ks))) / 2, y

    def stripe(self, k, y):
        if self.y <= y <= self.top:
            return
        if y > self.top:
            self.drawing.box("Metal1", self.sx(k) - STRIPE / 2, self.top, self.sx(k) + STRIPE / 2, y + 0.155)
        else:
            self.drawing.box("Metal1", self.sx(k) - STRIPE / 2, y - 0.155, self.sx(k) + STRIPE / 2, self.y)

    def tap(self, k, y):
        self.stripe(k, y)
        self.drawing.via(self.sx(k), y, "Metal1", "Metal2")

    def dummy(self, k, side):
        x, y = self.head(k, side)
        self.stripe(k, y)
        self.stripe(k + 1, y)
        self.drawing.box("Metal1", self.sx(k) - STRIPE / 2, y - PAD, self.sx(k + 1) + STRIPE / 2, y + PAD)
