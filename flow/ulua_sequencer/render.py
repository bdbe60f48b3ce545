# klayout -zz -r flow/ulua_sequencer/render.py -rd gds=FINAL.gds -rd png=OUT.png
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# the routing stack only: li1 to met5 and their cuts; diffusion and poly of the
# cells below would double the file for little more to see at this size
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.save_image(png, 640, 640)
