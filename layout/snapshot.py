import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier()

# frame the top cell with a small margin
layout = view.cellview(index).layout()
box = layout.top_cells()[0].dbbox()
margin = 0.02 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
