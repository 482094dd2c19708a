import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r layout/png.py -rd gds=CELL.gds -rd png=CELL.png [-rd width=900]")
width = int(globals().get("width", 900))

# KLayout's own palette, since the kit's layer properties draw only outlines in batch mode
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.box()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
