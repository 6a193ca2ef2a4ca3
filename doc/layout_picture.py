# Generates doc/tha_core.png from build/layout/tha_core.gds (run by `make picture`)
import os
import sys

import pya

GDS = "build/layout/tha_core.gds"
PNG = "doc/tha_core.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# devices, metals and the MIM; implants and markers only clutter the picture
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0),
         (50, 0), (36, 0), (126, 0), (134, 0), (33, 0)}

if not os.path.exists(GDS):
    sys.exit(f"no {GDS}: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 560, 1280)
