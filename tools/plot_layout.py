# ----------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn block
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH            = 1200

# ---- shown layers ----
# Implants, markers and text layers hide the devices at this scale.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (31, 0), (128, 0)}

try:
    gds, png = gds, png  # noqa: F821  given with -rd
except NameError:
    sys.exit("plot_layout: give -rd gds=GDS -rd png=PNG")
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: {gds} not found")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
box = view.active_cellview().cell.dbbox()
height = max(200, round(WIDTH * box.height() / box.width() * 1.08))
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, WIDTH, height)
print(f"plot_layout: wrote {png}")
