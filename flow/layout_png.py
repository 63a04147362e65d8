# ==============================================================================
# layout_png.py : picture of the routed mikap_cal
# ==============================================================================
# Run by make flow-png as klayout -zz -r flow/layout_png.py -rd gds=... -rd png=...

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
print(f"wrote {png}")
