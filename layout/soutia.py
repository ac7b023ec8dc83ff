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
OUTPUT = os.path.join(ROOT, "build", "layout", "soutia.gds")

# ROUTER TRACKS
# The stock flow's tracks start at the die's origin: Metal2 and Metal4 run
# vertically at a pitch of 0.42 um, Metal3 and Metal5 horizontally at 0.48 um.
# Every pin sits on a track, so the macro must be placed on a multiple of 3.36 um.
PITCH_V = 0.42
PITCH_H = 0.48
PIN_LENGTH = 2.0                    # labelled stretch of each pin wire at the edge

# FLOORPLAN
STRAP = 3.0                         # TopMetal1 supply straps
STRAP_GAP = 2.0
LEFT = 2 * STRAP + STRAP_GAP + 3.5  # left column: straps and the way in of the left pins
BOTTOM = 4.0                        # strip under soutia_afe for the FB join
RIGHT = 7.0                         # right column: analog pins
TRACK = 1.44                        # channel track pitch, three router tracks
GAP = 1.0


def on_grid(value, pitch, up=False):
    steps = value / pitch
    return round((math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * pitch, 3)


class Block:
    """A child GDS copied whole into the macro's layout, with its top cell's pins."""

    def __init__(self, drawing, name):
        path = CHILDREN[name]
        if not os.path.exists(path):
            raise SystemExit(f"{os.path.relpath(path, ROOT)} is missing; it is drawn before soutia")
        source = pya.Layout()
        source.read(path)
        top = source.cell(name)
        if top is None:
            raise SystemExit(f"{os.path.relpath(path, ROOT)} has no cell {name}")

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
                    raise SystemExit(f"{name}: label {label.text_string} has no {metal} under it")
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
            raise SystemExit(f"{self.name} has no pin {name}")
        metal, shape, point = self.pins[name][0]
        shape = shape.moved(self.x, self.y)
        point = pya.DPoint(point.x + self.x, point.y + self.y)
        distances = {
            "left": shape.left - self.left, "right": self.right - shape.right,
            "bottom": shape.bottom - self.bottom, "top": self.top - shape.top,
        }
        found = min(distances, key=distances.get)
        if distances[found] > 0.01:
            raise SystemExit(f"{self.name}: pin {name} does not reach the cell's edge")
        if side is not None and found != side:
            raise SystemExit(f"{self.name}: pin {name} is on the {found} side, expected {side}")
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
    # soutia_afe sits at the bottom with its analog pins to the right, the
    # sequencer above its left end with every pin facing down into a channel of
    # Metal3 tracks, and the PD input just left of the sequencer's PD pin.
    afe.place(LEFT, BOTTOM)
    nets_down = ["clamp_en", "bias_en"]
    nets_left = ["READY", "CLK", "PD"]
    channel_bottom = afe.top + 1.2
    tracks = {net: channel_bottom + k * TRACK for k, net in enumerate(nets_down + nets_left)}
    seq_y = on_grid(max(tracks.values()) + 1.2 + 0.4, PITCH_H, up=True)
    pdin_x = LEFT
    seq_x = on_grid(pdin_x + pdin.box.width() + 2.5, PITCH_V, up=True)
    seq.place(seq_x, seq_y)
    pdin.place(pdin_x, seq_y)
    width = round(max(afe.right + RIGHT, seq.right + GAP), 2)
    height = round(seq.top + 0.6, 2)

    # SEQUENCER PINS TO THE CHANNEL
    # Channel tracks carry Metal3 and every drop is Metal2, so nets cross freely.
    # READY and CLK run left to the macro's edge on tracks that stay on the
    # router's grid, and PD's track joins the PD input's output.
    for net in nets_left:
        tracks[net] = on_grid(tracks[net], PITCH_H, up=True)
    for net in ("PD", "CLK", "READY", "bias_en", "clamp_en"):
        metal, shape, point, side = seq.pin(net, "bottom")
        x = (shape.left + shape.right) / 2
        d.vline("Metal2", x, tracks[net], shape.top - 0.1, width=0.2)
        d.via(x, tracks[net], "Metal2", "Metal3")
        if net in ("READY", "CLK"):
            d.hline("Metal3", 0.0 + WIRE / 2, x, tracks[net])
            d.box("Metal3", 0.0, tracks[net] - WIRE / 2, PIN_LENGTH, tracks[net] + WIRE / 2)
            d.label("Metal3", 0.3, tracks[net], net)

    # PD INPUT
    metal, end, wide = d.stub(pdin, "pd_int", 0.9, "right")
    x_pd = seq.pin("PD")[1].center().x
    if end.x > x_pd - 1.0:
        raise SystemExit("the PD input's output lies too close to the sequencer's PD pin")
    d.vline("Metal2", end.x, tracks["PD"], end.y)
    d.via(end.x, tracks["PD"], "Metal2", "Metal3")
    d.hline("Metal3", end.x, x_pd, tracks["PD"])
    metal, end, wide = d.stub(pdin, "PD", 1.0, "left")
    y_pd = on_grid(end.y, PITCH_H)
    d.via(end.x, end.y, "Metal2", "Metal3")
    d.vline("Metal3", end.x, y_pd, end.y)
    d.hline("Metal3", 0.0 + WIRE / 2, end.x, y_pd)
    d.label("Metal3", 0.3, y_pd, "PD")

    # CHANNEL TO SOUTIA_AFE
    for net in nets_down:
        metal, shape, point, side = afe.pin(net, "top")
        x = (shape.left + shape.right) / 2
        if metal != "Metal3":
            raise SystemExit(f"soutia_afe: {net} is expected on Metal3, found {metal}")
        y_via = afe.top + 0.5
        d.vline("Metal3", x, afe.top - 0.1, y_via)
        d.via(x, y_via, "Metal2", "Metal3")
        d.vline("Metal2", x, y_via, tracks[net])
        d.via(x, tracks[net], "Metal2", "Metal3")
        x_seq = seq.pin(net)[1].center().x
        d.hline("Metal3", x_seq, x, tracks[net])

    # ANALOG PINS
    # IIN, VREF and VOUT leave by the right edge, six tracks apart, on wires of a
    # few um that stay far from the sequencer and the clock.
    right = afe.right
    rows = {}
    for net in ("IIN", "VREF", "OUT"):
        metal, shape, point, side = afe.pin(net, "right")
        rows[net] = (metal, shape)
    y_vref = on_grid(rows["VREF"][1].center().y, PITCH_H)
    pins = {"IIN": y_vref - 6 * PITCH_H, "VREF": y_vref, "OUT": y_vref + 6 * PITCH_H}
    for k, net in enumerate(("IIN", "VREF", "OUT")):
        metal, shape = rows[net]
        x = right + 1.2 * (k + 1)
        y = shape.center().y
        d.box(metal, right, shape.bottom, x + WIRE / 2, shape.top)
        d.via(x, y, metal, "Metal3")
        if abs(pins[net] - y) > 0.01:
            d.vline("Metal3", x, y, pins[net])
        d.hline("Metal3", x, width - WIRE / 2, pins[net])
        d.box("Metal3", width - PIN_LENGTH, pins[net] - WIRE / 2, width, pins[net] + WIRE / 2)
        d.label("Metal3", width - 0.3, pins[net], "VOUT" if net == "OUT" else net)

    # FEEDBACK JOIN
    # OUT and FB are separate pins of soutia_afe. They are joined here, under the
    # block and up the right column to the VOUT pin.
    metal, end, wide = d.stub(afe, "FB", 2.0, "bottom")
    y_fb = end.y
    d.power_via(end.x, y_fb, "Metal5", metal, 1, 1)
    x_column = right + 1.2 * 4
    d.hline("Metal5", end.x, x_column, y_fb, width=0.5)
    d.via(x_column, y_fb, "Metal4", "Metal5")
    d.vline("Metal4", x_column, y_fb, pins["OUT"])
    d.via(x_column, pins["OUT"], "Metal3", "Metal4")

    # BIAS CURRENT
    metal, shape, point, side = afe.pin("IBIAS")
    if side != "left":
        raise SystemExit(f"soutia_afe: IBIAS is expected on the left side, found {side}")
    metal, end, wide = d.stub(afe, "IBIAS", 1.0, "left")
    y_ibias = on_grid(end.y, PITCH_H)
    d.via(end.x, end.y, metal, "Metal3")
    if abs(y_ibias - end.y) > 0.01:
        d.vline("Metal3", end.x, y_ibias, end.y)
    d.hline("Metal3", 0.0 + WIRE / 2, end.x, y_ibias)
    d.label("Metal3", 0.3, y_ibias, "IBIAS")

    # SUPPLY STRAPS
    # Two TopMetal1 straps run the macro's height at its left edge, and a pair
    # crosses the sequencer. A chip's TopMetal2 grid drops its vias on them.
    x_vss = STRAP / 2 + 0.5
    x_vdd = x_vss + STRAP + STRAP_GAP
    straps = {"VSS": x_vss, "VDD": x_vdd}
    vias = {net: [] for net in straps}
    seq_straps = {"VDD": seq.x + 16.0, "VSS": seq.x + 23.0}
    seq_vias = {net: [] for net in seq_straps}
    for net in ("VDD", "VSS"):
        for block in (afe, pdin):
            metal, end, wide = d.stub(block, net, 0.0, "left")
            d.box(metal, straps[net] - 1.0, end.y - wide / 2, end.x, end.y + wide / 2)
            d.power_via(straps[net], end.y, metal, "TopMetal1")
            vias[net].append(end.y)
    rails = seq_rails(seq)
    for net, box in rails:
        d.box("Metal5", straps[net] - 1.0, box.bottom, box.left + 0.5, box.top)
        d.power_via(straps[net], box.center().y, "Metal5", "TopMetal1")
        d.power_via(seq_straps[net], box.center().y, "Metal5", "TopMetal1")
        vias[net].append(box.center().y)
        seq_vias[net].append(box.center().y)
    low = min(box.bottom for net, box in rails) - 0.5
    high = max(box.top for net, box in rails) + 0.5
    for net, x in straps.items():
        d.strap(x, 0.5, height - 0.5, vias[net], net)
    for net, x in seq_straps.items():
        d.strap(x, low, high, seq_vias[net], net)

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
        raise SystemExit("soutia_seq: no labelled Metal5 straps of VDD and VSS")
    k, net = next(iter(named.items()))
    other = {"VDD": "VSS", "VSS": "VDD"}
    rails = [(net if (j - k) % 2 == 0 else other[net], box.moved(seq.x, seq.y)) for j, box in enumerate(boxes)]
    if any(rails[j][0] != name for j, name in named.items()):
        raise SystemExit("soutia_seq: the Metal5 straps do not alternate between VDD and VSS")
    return rails


if __name__ == "__main__":
    drawing, width, height = draw()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print(f"soutia: {width:.2f} um by {height:.2f} um, {width * height:.0f} um2, {os.path.relpath(OUTPUT, ROOT)}")
