# Renders a GDS to PNG with KLayout's layer colours: klayout -zz -r layout/plot.py -rd gds=IN -rd png=OUT
import os

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
size = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(tech)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
