# Renders a GDS to a PNG with the kit's layer colours.
# klayout -zz -r layout/png.py -rd gds=build/layout/xy_array.gds -rd png=doc/xy_array.png [-rd width=1200]

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("png.py: give -rd gds=FILE -rd png=FILE")
width = int(globals().get("width", 1200))

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, True)
