# Generates doc/tag_core_layout.png from the drawn tag_core

import os

import pya

GDS = globals().get("gds", "build/gds/tag_core.gds")
PNG = globals().get("png", "doc/tag_core_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Show the drawn layers, not the markers that the PCells add
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

if not os.path.exists(GDS):
    raise RuntimeError(f"{GDS} is missing; run make layout first")

print(f"reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 560, 1100)
print(f"wrote {PNG}")
