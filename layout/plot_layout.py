import os
import sys

import klayout.db as db
import klayout.lay as lay

# plot_layout.py GDS PNG WIDTH HEIGHT TOP_METAL
gds, png = sys.argv[1], sys.argv[2]
width, height, top_metal = int(sys.argv[3]), int(sys.argv[4]), int(sys.argv[5])
properties = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Layers that show the plan: wells, diffusion, poly and the metals up to the top one asked for
metals = {1: 68, 2: 69, 3: 70, 4: 71, 5: 72}
shown = {(64, 20), (65, 20), (66, 20)}
shown |= {(metals[level], 20) for level in metals if level <= top_metal}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(png, width, height)
