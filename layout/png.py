"""Picture of a drawn cell for the design notes.

Run as: klayout -zz -r layout/png.py -rd gds=build/gds/rietra_core.gds -rd png=doc/layout.png
"""

import os

import pya

LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(globals().get("width", 1600)), int(globals().get("height", 400)))
print(f"wrote {png}")
