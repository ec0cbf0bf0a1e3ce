# Layout picture

import os

import pya

# Paths come from klayout -rd gds=... -rd png=...
gds = globals()["gds"]
png = globals()["png"]
width = int(os.environ.get("PNG_WIDTH", "1200"))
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

# Keep the aspect of the cell
box = view.active_cellview().cell.bbox()
height = max(200, int(width * box.height() / max(box.width(), 1)))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
