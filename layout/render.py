# klayout -zz -r layout/render.py -rd gds=build/layout/CELL.gds -rd png=doc/layout_CELL.png [-rd layers=routing -rd size=640]
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# a drawn cell: wells, diffusion, poly, metals, MIM top plate and their cuts; implants and
# markers would hide the devices at this size. A routed block: li1 to met5 and their cuts,
# since the cells' diffusion and poly would double the file for little more to see
SHOWN = {
    "cell": {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
             (65, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)},
    "routing": {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
                (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)},
}
shown = SHOWN[globals().get("layers", "cell")]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

pixels = int(globals().get("size", "900"))
view.save_image(png, pixels, pixels)
