"""Draws doc/damrow.png from build/layout/damrow.gds with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
layout_path = os.path.join(root, "build", "layout", "damrow.gds")
picture_path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "damrow.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

if not os.path.isfile(layout_path):
    sys.exit(f"damrow.py: {layout_path} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = db.Layout()
layout.read(layout_path)
top = layout.top_cell()
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()

# The Metal5 stripes would hide the blocks, so they are drawn as outlines only
for node in view.each_layer():
    if node.source_layer == 67 and node.source_datatype in (0, 20):
        node.dither_pattern = 1

box = top.dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
scale = 8                                                # pixels per um
width = int((box.width() + 1) * scale)
height = int((box.height() + 1) * scale)
view.save_image(picture_path, width, height)
print(f"damrow.py: wrote {picture_path} ({width} x {height}) from {box.width():.2f} x "
      f"{box.height():.2f} um")
