# Layout pictures for the block notes
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
out = globals().get("out")  # -rd out=DIR: the picture and its box (um) in DIR (doc/curves.py)
png = os.path.join(out or os.path.join(ROOT, "doc", "img"), "layout_%s.png" % cell)
os.makedirs(os.path.dirname(png), exist_ok=True)
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
w = 800
h = max(150, min(1000, int(w * box.height() / box.width())))
view.resize(w, h)
view.zoom_box(box)
view.save_image(png, w, h)
if out:
    with open(png[:-4] + ".box", "w") as f:
        f.write("%g %g %g %g\n" % (box.left, box.bottom, box.right, box.top))
print("wrote", png, os.path.getsize(png), "bytes")
