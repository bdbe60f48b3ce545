# klayout -zz -r layout/render.py -rd gds=build/layout/CELL.gds -rd png=doc/layout_CELL.png
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawn wells, diffusion, poly, metals, MIM top plate and their cuts; implants and markers
# would hide the devices at this size
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (65, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.save_image(png, 900, 900)
