# Picture of a built layout, in the kit's layer colours
#
# Run as klayout -zz -r layout/plot_layout.py -rd gds=FILE.gds -rd output=FILE.png
# -rd width=PIXELS -rd height=PIXELS with KLAYOUT_PATH on the kit's libs.tech/klayout.
import os
import sys

import pya

if "gds" not in globals() or "output" not in globals():
    sys.stderr.write("plot_layout: give -rd gds=FILE.gds and -rd output=FILE.png\n")
    sys.exit(1)
width = int(globals().get("width", 800))
height = int(globals().get("height", 800))
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# device markers and text layers only clutter a small picture
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (31, 0), (36, 0), (67, 0), (126, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(output, width, height)
print("plot_layout: %s" % output)
