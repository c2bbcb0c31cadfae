# ---------------------------------------------------------------------------
# core_layout.py    Picture of the drawn core
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# The via arrays print as a grey haze at this size, so cuts are hidden.
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if node.source_datatype == 44 or node.source_layer in (235, 81):
        node.visible = False
    layer.next()

view.save_image(png, 900, 800)
