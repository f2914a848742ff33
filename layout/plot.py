import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/csa_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# implants, wells and markers hide the devices at this size
hidden = {(64, 20), (93, 44), (94, 20), (75, 20), (125, 44), (95, 20), (86, 20), (66, 13)}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    if source in hidden or source[1] in (5, 16):
        layer.visible = False

# the picture follows the cell's aspect, 1600 pixels wide
bounds = view.active_cellview().layout().top_cell().dbbox()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1600, max(200, round(1600 * bounds.height() / bounds.width() * 1.05)))
