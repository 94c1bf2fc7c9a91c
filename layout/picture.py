"""Render a GDS to a PNG with the kit's layer colours (KLayout's Python, $PYTHON_EXE)."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 1, 0, box.enlarged(box.width() * 0.01), False)
print(f"wrote {png}")
