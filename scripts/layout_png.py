# Layout picture

import os

import pya

# Paths come from klayout -rd gds=... -rd png=...
gds = globals()["gds"]
png = globals()["png"]
longest = int(os.environ.get("PNG_SIZE", "1200"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's colours
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the aspect of the cell, its longer side at PNG_SIZE pixels
box = view.active_cellview().cell.bbox()
scale = longest / max(box.width(), box.height(), 1)
width = max(200, int(box.width() * scale))
height = max(200, int(box.height() * scale))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
