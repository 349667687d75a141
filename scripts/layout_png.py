# Picture of a drawn block from its GDS, in the kit's layer colours
#
#   $PYTHON_EXE scripts/layout_png.py build/layout/power_stage.gds build/layout/power_stage.png [width]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

layout = db.Layout()
layout.read(gds)
extent = layout.top_cell().dbbox()
height = int(width * extent.height() / extent.width())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(extent.enlarged(5, 5))
view.save_image(png, width, height)
