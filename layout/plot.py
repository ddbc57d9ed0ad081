# ============================================================================
# plot.py    Picture of the biquad layout for the datasheet
# ============================================================================
#
# klayout -zz -t -r layout/plot.py, after layout/biquad.py. Writes
# doc/biquad_layout.png with the kit's layer colours.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "biquad.gds")
PNG = os.path.join(ROOT, "doc", "biquad_layout.png")
COLOURS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# Layers shown, from the bottom up
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
if os.path.exists(COLOURS):
    view.load_layer_props(COLOURS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 1000)
