import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURES = {
    "soutia_core": (1200, 820),
    "soutia": (1280, 520),
}
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# HIDDEN LAYERS
# Fill markers, text and device recognition layers would hide the drawing.
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (189, 4), (8, 2), (5, 2), (31, 2)}


def picture(cell, width, height):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    if not os.path.exists(gds):
        raise SystemExit(f"{os.path.relpath(gds, ROOT)} is missing; run make layout first")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(PROPERTIES)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{os.path.relpath(png, ROOT)}: {os.path.getsize(png) // 1024} kB")


for cell, (width, height) in PICTURES.items():
    picture(cell, width, height)
