import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402
from draw import LAYERS, METALS, TEXT, WIRE, Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHILDREN = {
    "soutia_afe": os.path.join(ROOT, "build", "layout", "soutia_afe.gds"),
    "soutia_pdin": os.path.join(ROOT, "build", "layout", "soutia_pdin.gds"),
    "soutia_seq": os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "soutia_seq", "base", "6_final.gds"),
}

# ROUTER TRACKS
# The stock flow's tracks start at the die's origin: Metal2 and Metal4 run
# vertically at a pitch of 0.42 um, Metal3 and Metal5 horizontally at 0.48 um.
# Every pin sits on a track, so the macro must be placed on a multiple of 0.42 um
# in x and of 0.48 um in y.
PITCH_V = 0.42
PITCH_H = 0.48
PIN_LENGTH = 2.0                    # labelled stretch of each pin wire at the edge

# FLOORPLAN
MARGIN = 0.5
BOTTOM = 1.0
JOG = 0.9                           # pitch of the jogs in the right column
COLUMN = 1.26                       # channel column pitch, three router tracks
TRACK = 1.44                        # track pitch above soutia_afe, three router tracks
STRAP = 2.2                         # TopMetal1 supply straps
STRAP_GAP = 1.64


def fail(message):
    # klayout -zz drops the message of a SystemExit, so it is printed first.
    print(f"soutia: {message}", file=sys.stderr)
    raise SystemExit(1)


def on_grid(value, pitch, up=False):
    steps = value / pitch
    return round((math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * pitch, 3)


class Block:
    """A child GDS copied whole into the macro's layout, with its top cell's pins."""

    def __init__(self, drawing, name):
        path = CHILDREN[name]
        if not os.path.exists(path):
            fail(f"{os.path.relpath(path, ROOT)} is missing; it is drawn before soutia")
        source = pya.Layout()
        source.read(path)
        top = source.cell(name)
        if top is None:
            fail(f"{os.path.relpath(path, ROOT)} has no cell {name}")

        # Each child keeps its own hierarchy. copy_tree gives colliding names,
        # such as PCell variants or kit cells, names of their own.
        self.drawing = drawing
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        self.cell.copy_tree(top)
        boundary = top.dbbox_per_layer(source.layer(*LAYERS["prBoundary"]))
        self.box = boundary if not boundary.empty() else top.dbbox()
        self.pins = {}
        for metal in METALS:
            number = LAYERS[metal][0]
            text = source.find_layer(number, TEXT)
            if text is None:
                continue
            shapes = source.layer(number, 0)
            for label in top.shapes(text).each():
                if not label.is_text():
                    continue
                point = label.dtext.trans.disp
                probe = pya.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
                region = pya.Region(top.begin_shapes_rec_touching(shapes, probe)).merged()
                found = [poly.bbox().to_dtype(source.dbu) for poly in region.each()
                         if poly.bbox().to_dtype(source.dbu).contains(point)]
                if not found:
                    fail(f"{name}: label {label.text_string} has no {metal} under it")
                self.pins.setdefault(label.text_string, []).append((metal, found[0], point))
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = round(x - self.box.left, 3), round(y - self.box.bottom, 3)
        self.drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))

    @property
    def left(self):
        return self.x + self.box.left

    @property
    def right(self):
        return self.x + self.box.right

    @property
    def bottom(self):
        return self.y + self.box.bottom

    @property
    def top(self):
        return self.y + self.box.top

    def pin(self, name, side=None):
        """Layer, shape and label point of a pin, in the macro, and the side it leaves by."""
        if name not in self.pins:
            fail(f"{self.name} has no pin {name}")
        metal, shape, point = self.pins[name][0]
        shape = shape.moved(self.x, self.y)
        point = pya.DPoint(point.x + self.x, point.y + self.y)
        distances = {
            "left": shape.left - self.left, "right": self.right - shape.right,
            "bottom": shape.bottom - self.bottom, "top": self.top - shape.top,
        }
        found = min(distances, key=distances.get)
        if distances[found] > 0.01:
            fail(f"{self.name}: pin {name} does not reach the cell's edge")
        if side is not None and found != side:
            fail(f"{self.name}: pin {name} is on the {found} side, expected {side}")
        return metal, shape, point, found


class Macro(Drawing):
    def power_via(self, x, y, bottom, top, columns=2, rows=2):
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": columns, "vt1_rows": rows})
        self.place(cell, x, y)

    def stub(self, block, name, length, side=None):
        """Extends a child's pin beyond its edge on the pin's own layer; returns the end."""
        metal, shape, point, found = block.pin(name, side)
        if found in ("left", "right"):
            low, high = shape.bottom, shape.top
            edge = block.left if found == "left" else block.right
            end = edge - length if found == "left" else edge + length
            self.box(metal, edge, low, end, high)
            return metal, pya.DPoint(end, (low + high) / 2), high - low
        low, high = shape.left, shape.right
        edge = block.bottom if found == "bottom" else block.top
        end = edge - length if found == "bottom" else edge + length
        self.box(metal, low, edge, high, end)
        return metal, pya.DPoint((low + high) / 2, end), high - low

    def top_pin(self, x, y, height, net):
        # Magic makes a pin of the whole tile under the label, and a router
        # cannot reach the deep end of a long one. The column therefore changes
        # to Metal4 for the last stretch, so that the pin stays at the edge.
        self.vline("Metal2", x, y, height - PIN_LENGTH)
        self.via(x, height - PIN_LENGTH, "Metal2", "Metal4")
        self.box("Metal4", x - WIRE / 2, height - PIN_LENGTH - WIRE / 2, x + WIRE / 2, height)
        self.label("Metal4", x, height - 0.3, net)

    def strap(self, x, low, high, vias, net):
        # Magic makes a pin of the one tile under a label, and every via
        # splits the strap into tiles, so each stretch between vias is labelled.
        self.box("TopMetal1", x - STRAP / 2, low, x + STRAP / 2, high)
        ends = [low] + sorted(vias) + [high]
        for start, stop in zip(ends, ends[1:]):
            if stop - start > 4.0:
                self.label("TopMetal1", x, (start + stop) / 2, net)


def draw():
    d = Macro("soutia")
    afe = Block(d, "soutia_afe")
    pdin = Block(d, "soutia_pdin")
    seq = Block(d, "soutia_seq")

    # PLACEMENT
    # The sequencer sits at the left with every pin facing soutia_afe across a
    # channel of Metal2 columns, and the PD input above it. Two supply straps
    # run between the channel and soutia_afe, whose analog pins leave to the right.
    seq.place(MARGIN, BOTTOM)
    pdin.place(MARGIN + 1.0, seq.top + 2.0)
    seq_pins = ["PD", "CLK", "READY", "bias_en", "clamp_en"]
    pin_end = max(seq.pin(net, "right")[1].right for net in seq_pins)
    columns = {net: on_grid(pin_end + 1.0, PITCH_V, up=True) + k * COLUMN for k, net in enumerate(seq_pins)}
    x_vss = max(columns.values()) + 1.0 + STRAP / 2
    x_vdd = x_vss + STRAP + STRAP_GAP
    straps = {"VSS": x_vss, "VDD": x_vdd}
    afe.place(round(x_vdd + STRAP / 2 + 1.0, 2), BOTTOM)
    tracks = {"bias_en": afe.top + 1.2, "clamp_en": afe.top + 1.2 + TRACK}
    height = round(max(tracks["clamp_en"] + 1.2, pdin.top + 1.0), 2)
    order = ("IIN", "VREF", "IBIAS", "OUT")
    width = round(afe.right + JOG * (len(order) + 1) + 1.0, 2)

    # SEQUENCER PINS TO THE CHANNEL
    # Pins run on Metal3 to their own Metal2 column, so nets cross freely.
    for net in seq_pins:
        metal, shape, point, side = seq.pin(net, "right")
        y = shape.center().y
        x = columns[net]
        d.hline("Metal3", shape.right - 0.1, x, y)
        d.via(x, y, "Metal2", "Metal3")
        if net in ("CLK", "READY"):
            d.top_pin(x, y, height, net)
        elif net in tracks:
            d.vline("Metal2", x, y, tracks[net])
            d.via(x, tracks[net], "Metal2", "Metal3")

    # PD INPUT
    metal, end, wide = d.stub(pdin, "pd_int", 0.0, "right")
    x = columns["PD"]
    d.box("Metal2", end.x, end.y - WIRE / 2, x + WIRE / 2, end.y + WIRE / 2)
    d.vline("Metal2", x, seq.pin("PD")[1].center().y, end.y)
    metal, end, wide = d.stub(pdin, "PD", 0.3, "left")
    x = on_grid(end.x - 0.2, PITCH_V)
    if x < 0.3:
        fail("no room for the PD pin left of the PD input")
    d.box("Metal2", x - WIRE / 2, end.y - wide / 2, end.x, end.y + wide / 2)
    d.top_pin(x, end.y, height, "PD")

    # LINES TO SOUTIA_AFE
    # Both lines cross over to soutia_afe's top edge on Metal3 tracks, bias_en
    # below clamp_en, which lands further right.
    for net in ("bias_en", "clamp_en"):
        metal, shape, point, side = afe.pin(net, "top")
        if metal != "Metal3":
            fail(f"soutia_afe: {net} is expected on Metal3, found {metal}")
        x = shape.center().x
        d.vline("Metal3", x, afe.top - 0.1, tracks[net])
        d.hline("Metal3", columns[net], x, tracks[net])
    if afe.pin("bias_en")[1].center().x > afe.pin("clamp_en")[1].center().x:
        fail("soutia_afe: bias_en must lie left of clamp_en")

    # ANALOG PINS
    # IIN, VREF, VOUT and IBIAS leave by the right edge, six tracks apart, on
    # wires of a few um that stay far from the sequencer and the clock. Each net
    # jogs in a column of its own, and those that rise lie right of those that fall.
    right = afe.right
    rows = {net: afe.pin(net, "right")[:2] for net in order + ("FB",)}
    heights = [rows[net][1].center().y for net in ("IIN", "VREF", "OUT", "FB", "IBIAS")]
    if heights != sorted(heights):
        fail("soutia_afe's right pins are expected as IIN, VREF, OUT, FB and IBIAS from the bottom")
    y_vref = on_grid(rows["VREF"][1].center().y, PITCH_H)
    pins = {"IIN": y_vref - 6 * PITCH_H, "VREF": y_vref, "OUT": y_vref + 6 * PITCH_H, "IBIAS": y_vref + 12 * PITCH_H}
    jogs = {}
    for k, net in enumerate(order):
        metal, shape = rows[net]
        x = jogs[net] = right + JOG * (k + 1)
        y = shape.center().y
        d.box(metal, right, shape.bottom, x + WIRE / 2, shape.top)
        d.via(x, y, metal, "Metal3")
        if abs(pins[net] - y) > 0.01:
            d.vline("Metal3", x, y, pins[net])
        d.hline("Metal3", x, width - WIRE / 2, pins[net])
        d.box("Metal3", width - PIN_LENGTH, pins[net] - WIRE / 2, width, pins[net] + WIRE / 2)
        d.label("Metal3", width - 0.3, pins[net], "VOUT" if net == "OUT" else net)

    # FEEDBACK JOIN
    # OUT and FB are separate pins of soutia_afe, joined here at its edge.
    metal, shape = rows["FB"]
    d.box(metal, right, shape.bottom, jogs["OUT"] + WIRE / 2, shape.top)
    d.vline(metal, jogs["OUT"], rows["OUT"][1].center().y, shape.center().y)

    # SUPPLY STRAPS
    # Two TopMetal1 straps run the macro's height between the channel and
    # soutia_afe, and a chip's TopMetal2 grid drops its vias on them. The
    # sequencer joins them on its Metal5 straps, the PD input on Metal5 from
    # the ends of its rails.
    vias = {net: [] for net in straps}
    for net in ("VDD", "VSS"):
        metal, end, wide = d.stub(afe, net, 0.0, "left")
        d.box(metal, straps[net] - 1.0, end.y - wide / 2, end.x, end.y + wide / 2)
        d.power_via(straps[net], end.y, metal, "TopMetal1")
        vias[net].append(end.y)

        metal, shape, point = pdin.pins[net][0]
        shape = shape.moved(pdin.x, pdin.y)
        x = pdin.right + 1.0
        d.box(metal, pdin.right - 0.5, shape.bottom, x + 0.4, shape.top)
        d.via(x, shape.center().y, metal, "Metal5")
        d.hline("Metal5", x, straps[net], shape.center().y, width=0.8)
        d.power_via(straps[net], shape.center().y, "Metal5", "TopMetal1")
        vias[net].append(shape.center().y)
    for net, box in seq_rails(seq):
        d.box("Metal5", box.right - 0.5, box.bottom, straps[net] + 1.0, box.top)
        d.power_via(straps[net], box.center().y, "Metal5", "TopMetal1")
        vias[net].append(box.center().y)
    for net, x in straps.items():
        d.strap(x, 0.5, height - 0.5, vias[net], net)

    d.box("prBoundary", 0.0, 0.0, width, height)
    return d, width, height


def seq_rails(seq):
    """The sequencer's Metal5 straps in the macro, with their nets.

    The flow labels one strap of each net. The straps alternate between VSS
    and VDD, which the labelled pair must confirm."""
    layout = seq.cell.layout()
    region = pya.Region(seq.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))).merged()
    boxes = sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()), key=lambda box: box.bottom)
    boxes = [box for box in boxes if box.width() > 0.8 * seq.box.width()]
    labels = {net: [point for metal, shape, point in seq.pins[net] if metal == "Metal5"] for net in ("VDD", "VSS")}
    named = {}
    for k, box in enumerate(boxes):
        for net, points in labels.items():
            if any(box.contains(point) for point in points):
                named[k] = net
    if len(boxes) < 2 or sorted(set(named.values())) != ["VDD", "VSS"]:
        fail("soutia_seq: no labelled Metal5 straps of VDD and VSS")
    k, net = next(iter(named.items()))
    other = {"VDD": "VSS", "VSS": "VDD"}
    rails = [(net if (j - k) % 2 == 0 else other[net], box.moved(seq.x, seq.y)) for j, box in enumerate(boxes)]
    if any(rails[j][0] != name for j, name in named.items()):
        fail("soutia_seq: the Metal5 straps do not alternate between VDD and VSS")
    return rails


if __name__ == "__main__":
    draw()[0].write()
