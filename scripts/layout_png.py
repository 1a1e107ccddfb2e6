"""Draw a GDS cell to a PNG with the kit's layer colours: layout_png.py GDS CELL PNG [pixels]"""

import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
pixels = int(sys.argv[4]) if len(sys.argv) > 4 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = max(1, round(pixels * box.height() / box.width()))
view.save_image(png, pixels, height)
