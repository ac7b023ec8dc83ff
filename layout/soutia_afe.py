import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import BUILD, LAYERS, TEXT, TM1, TRACK, WIRE, Drawing  # noqa: E402
from soutia_bias import SUPPLY_TAPS  # noqa: E402


# CHANNELS
BOTTOM = 4.0                        # FB on TopMetal1 below the core
TOP = 4.0                           # sleep, IBIAS and the control pins above
RIGHT = 6.0                         # FB and IBIAS down to the pin edge
STRAP = 1.6                         # VDD and VSS on Metal4


def read(name):
    # Each cell comes in from its own layout and is copied whole, so that the PCell
    # variants of the core and of the bias keep apart from each other's names.
    path = os.path.join(BUILD, f"{name}.gds")
    if not os.path.isfile(path):
        raise SystemExit(f"{os.path.relpath(path)} is missing: draw {name} first")
    layout = pya.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"{os.path.relpath(path)} holds no cell {name}")
    pins = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != TEXT:
            continue
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                pins[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return layout, cell, pins


def pin(pins, cell, name):
    if name not in pins:
        raise SystemExit(f"{cell} has no pin {name}")
    return pins[name]


def draw():
    d = Drawing("soutia_afe")
    core_layout, core, core_pins = read("soutia_core")
    bias_layout, bias, bias_pins = read("soutia_bias")

    # PLACEMENT
    # The bias abuts the core's left edge with its rails and BP bar at the heights of
    # the core's, which puts MB in line with the core's M7 and M5 row.
    bias_box = bias.dbbox()
    core_box = core.dbbox()
    core_x, core_y = bias_box.right, BOTTOM
    bias_y = core_y + pin(core_pins, "soutia_core", "BP")[1] - pin(bias_pins, "soutia_bias", "BP")[1]
    for name in ("VDD", "VSS"):
        if abs(core_y + core_pins[name][1] - bias_y - pin(bias_pins, "soutia_bias", name)[1]) > 0.001:
            raise SystemExit(f"the {name} rails of soutia_core and soutia_bias are not in line")
    for layout, cell, x, y in ((core_layout, core, core_x, core_y), (bias_layout, bias, 0.0, bias_y)):
        copy = d.layout.create_cell(cell.name)
        copy.copy_tree(cell)
        d.top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x, y)))

    def at_core(name):
        x, y = pin(core_pins, "soutia_core", name)
        return core_x + x, core_y + y

    def at_bias(name):
        x, y = pin(bias_pins, "soutia_bias", name)
        return x, bias_y + y

    core_top = core_y + core_box.top
    top = core_top + TOP
    right = core_x + core_box.right + RIGHT

    # WELL BETWEEN MB AND M7
    # The bias draws its well up to its edge and the core starts its own 1.4 um in.
    def wells(layout, cell):
        layer = layout.find_layer(*LAYERS["NWell"])
        region = pya.Region(cell.begin_shapes_rec(layer)).merged()
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

    bias_wells = [box for box in wells(bias_layout, bias) if abs(box.right - bias_box.right) < 0.001]
    core_wells = [box for box in wells(core_layout, core) if box.left < 3.0]
    if not bias_wells or not core_wells:
        raise SystemExit("no wells meet at the edge between soutia_bias and soutia_core")
    bias_well, core_well = bias_wells[0], min(core_wells, key=lambda box: box.left)
    bottom = max(bias_y + bias_well.bottom, core_y + core_well.bottom)
    upper = min(bias_y + bias_well.top, core_y + core_well.top)
    if upper - bottom < 1.0:
        raise SystemExit("the wells of MB and of the core's output row are not in line")
    d.box("NWell", core_x - 0.5, bottom, core_x + core_well.left + 0.5, upper)

    # PIN EDGE
    tracks = {name: at_core(name)[1] for name in ("IIN", "VREF", "OUT")}
    tracks["FB"] = tracks["OUT"] + TRACK
    tracks["IBIAS"] = tracks["FB"] + TRACK
    for name in ("IIN", "VREF", "OUT"):
        x, y = at_core(name)
        d.hline("Metal2", x, right - WIRE / 2, y)

    # FB
    # from the core's TopMetal1 pin under the core and up the right channel
    fb_x, _ = at_core("FB")
    fb_column = right - 2.0
    fb_y = BOTTOM / 2
    d.box("TopMetal1", fb_x - TM1 / 2, fb_y - TM1 / 2, fb_x + TM1 / 2, core_y + 1.0)
    d.box("TopMetal1", fb_x - TM1 / 2, fb_y - TM1 / 2, fb_column + TM1 / 2, fb_y + TM1 / 2)
    d.box("TopMetal1", fb_column - TM1 / 2, fb_y - TM1 / 2, fb_column + TM1 / 2, tracks["FB"] + TM1 / 2)
    d.via(fb_column, tracks["FB"], "Metal2", "TopMetal1")
    d.hline("Metal2", fb_column, right - WIRE / 2, tracks["FB"])

    # IBIAS
    ibias_x, ibias_top = at_bias("IBIAS")
    ibias_y = core_top + 2.0
    ibias_column = right - 4.0
    d.vline("Metal3", ibias_x, ibias_top, ibias_y)
    d.via(ibias_x, ibias_y, "Metal3", "Metal4")
    d.hline("Metal4", ibias_x, ibias_column, ibias_y)
    d.vline("Metal4", ibias_column, tracks["IBIAS"], ibias_y)
    d.via(ibias_column, tracks["IBIAS"], "Metal2", "Metal4")
    d.hline("Metal2", ibias_column, right - WIRE / 2, tracks["IBIAS"])

    # SLEEP LINE
    sleep_from, _ = at_bias("sleep")
    sleep_to, _ = at_core("sleep")
    sleep_y = core_top + 0.9
    for x in (sleep_from, sleep_to):
        d.vline("Metal3", x, core_top - WIRE / 2, sleep_y)
        d.via(x, sleep_y, "Metal2", "Metal3")
    d.hline("Metal2", sleep_from, sleep_to, sleep_y)

    # CONTROL PINS
    for name, (x, _) in (("bias_en", at_bias("bias_en")), ("clamp_en", at_core("clamp_en"))):
        d.vline("Metal3", x, core_top - WIRE / 2, top - WIRE / 2)
        d.label("Metal3", x, top - 0.3, name)

    # SUPPLY STRAPS
    # along the bias's rails, tied where the bias leaves room for vias
    for name, columns in SUPPLY_TAPS.items():
        _, y = at_bias(name)
        d.box("Metal4", 0.0, y - STRAP / 2, core_x, y + STRAP / 2)
        for x in columns:
            d.via(x, y, "Metal1", "Metal4")
        d.label("Metal4", 0.3, y, name)

    # PINS
    for name, y in tracks.items():
        d.label("Metal2", right - 0.3, y, name)
    d.box("prBoundary", 0.0, 0.0, right, top)
    return d


if __name__ == "__main__":
    draw().write()
