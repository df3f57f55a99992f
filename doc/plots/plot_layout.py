# Layout plot of the drawn core

import os
import sys

import klayout.db
import klayout.lay

gds = os.environ["LAYOUT_GDS"]
image = os.environ["LAYOUT_PNG"]
layers = os.environ["LAYOUT_LYP"]

# Show every layer of the kit's colour table, top cell only
view = klayout.lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the file small: 1000 pixels wide at the core's aspect
box = view.cellview(0).layout().top_cell().dbbox()
width = 1000
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() / 100, box.height() / 100))
view.save_image(image, width, height)
print(f"plot: {gds} -> {image} ({width} x {height})")
sys.exit(0)
