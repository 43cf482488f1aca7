# ---------------------------------------------------------------------------
# render.py    PNG picture of the drawn core
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layer_props = os.path.join(os.environ["PDK_ROOT"],
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"render: {png}, {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
