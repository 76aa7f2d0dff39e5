# Picture of the built unit array, in the kit's layer colours
#
# Run as klayout -zz -r layout/plot_array.py -rd gds=FILE.gds -rd output=FILE.png with
# KLAYOUT_PATH on the kit's libs.tech/klayout.
import os
import pya

gds = globals().get("gds", "build/layout/dynamic_dac_array.gds")
output = globals().get("output", "doc/dynamic_dac_array.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# device markers and text layers only clutter a small picture
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(output, 800, 780)
print("plot_array: %s" % output)
