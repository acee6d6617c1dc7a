# klayout -zz -r scripts/plot_layout.py -rd gds=GDS -rd png=PNG -rd lyp=LYP [-rd size=WIDTHxHEIGHT]
import os
import sys

import pya

SIZE = "900x840"

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.exit(f"plot_layout: give -rd {name}=...")
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: {gds} does not exist")
try:
    width, height = (int(part) for part in globals().get("size", SIZE).split("x"))
except ValueError:
    sys.exit(f"plot_layout: size must be WIDTHxHEIGHT in pixels, not {size}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
