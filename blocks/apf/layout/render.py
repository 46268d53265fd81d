# Render a GDS to PNG with KLayout (klayout -zz -rd gds=IN -rd png=OUT [-rd box=x1,y1,x2,y2] -r render.py)
import os
import klayout.db as db
import klayout.lay as lay

gds = globals()["gds"]
png = globals()["png"]
width = int(globals().get("width", "1200"))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
if "box" in globals():
    x1, y1, x2, y2 = (float(v) for v in globals()["box"].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
bb = view.box()
height = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
view.save_image(png, width, height)
