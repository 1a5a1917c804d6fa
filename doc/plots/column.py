"""Draws doc/column.png from build/layout/column.gds with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
layout_path = os.path.join(root, "build", "layout", "column.gds")
picture_path = os.path.join(root, "doc", "column.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

if not os.path.isfile(layout_path):
    sys.exit(f"column.py: {layout_path} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# Turned a quarter so that the column lies along the page, bitcells on the left
layout = db.Layout()
layout.read(layout_path)
top = layout.top_cell()
top.flatten(True)
top.transform(db.Trans(db.Trans.R90))
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()

box = top.dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
scale = 24                                                # pixels per um
width = int((box.width() + 1) * scale)
height = int((box.height() + 1) * scale)
view.save_image(picture_path, width, height)
print(f"column.py: wrote {picture_path} ({width} x {height}) from {box.width():.2f} x "
      f"{box.height():.2f} um")
