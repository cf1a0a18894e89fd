# PNG of a drawn cell for the datasheet:
# klayout -zz -r doc/plots/layout.py -rd gds=build/layout/cam_row.gds -rd png=doc/plots/cam_row.png -rd width=1200
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
size = int(width)
cell = view.active_cellview().cell
box = cell.dbbox()
height = max(200, int(size * box.height() / box.width()))
view.save_image(png, size, height)
