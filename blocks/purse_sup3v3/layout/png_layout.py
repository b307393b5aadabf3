"""Render a generated GDS to a PNG (klayout -zz -r png_layout.py -rd gds=X.gds -rd png=Y.png [-rd px=900])."""
import os
import pya

gds, png = globals().get("gds"), globals().get("png")
if not gds or not png:
    raise SystemExit("error: pass -rd gds=... -rd png=...")
px = int(globals().get("px") or 900)
view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
bb = view.active_cellview().cell.dbbox()
h = max(200, int(px * bb.height() / max(bb.width(), 1e-3)))
w = px
if h > 1400:
    w, h = int(px * 1400 / h), 1400
view.save_image(png, w, h)
print(png, w, h)
