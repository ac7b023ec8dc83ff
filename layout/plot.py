import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "soutia_core.gds")
PNG = os.path.join(ROOT, "doc", "soutia_core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# HIDDEN LAYERS
# Fill markers, text and device recognition layers would hide the drawing.
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (189, 4), (8, 2), (5, 2), (31, 2)}

if not os.path.exists(GDS):
    raise SystemExit(f"{os.path.relpath(GDS, ROOT)} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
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
view.save_image(PNG, 1200, 820)
print(f"{os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} kB")
