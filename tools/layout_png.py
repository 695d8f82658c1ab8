"""Draw a GDS to a small PNG for docs/img (KLayout's Python module, from $PYTHON_EXE).

    $PYTHON_EXE tools/layout_png.py build/layout/cmldiv_a.gds docs/img/layout_cmldiv_a.png 600 900

The kit's layer properties give the colours where the kit has them."""
import os
import sys

import klayout.lay as lay

gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, width, height)
print(png)
