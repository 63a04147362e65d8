# ==============================================================================
# layout_png.py : layout picture with a scale bar
# ==============================================================================
# klayout -zz -r layout/layout_png.py -rd gds=GDS -rd png=PNG -rd bar_um=50
#   [-rd width=800 -rd height=530]

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")
bar = float(bar_um)
size = (int(globals().get("width", 800)), int(globals().get("height", 530)))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# scale bar under the bottom left corner
box = view.cellview(0).cell.dbbox()
margin = 0.06 * box.height()
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(box.left, box.bottom - margin)
ruler.p2 = pya.DPoint(box.left + bar, box.bottom - margin)
ruler.style = pya.Annotation.StyleRuler
ruler.fmt = f"{bar:g} um"
view.insert_annotation(ruler)

view.zoom_box(box.enlarged(0.03 * box.width(), 2 * margin))
view.save_image(png, *size)
print(f"wrote {png}")
