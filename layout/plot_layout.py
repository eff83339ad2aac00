# Renders a GDS to PNG with the kit's layer colours: klayout -zz -r layout/plot_layout.py -rd gds=IN -rd png=OUT
import os

import pya

gds, png = gds, png  # noqa: F821 (set by klayout -rd)
width = int(globals().get("pixels", 900))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants, markers and contacts only clutter a picture this small
hidden = {(93, 44), (94, 20), (75, 20), (125, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
    node.next()

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
