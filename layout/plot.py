import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tile.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tile.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width()) + 20
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(png, width, height)
