# Run with a Python that has the klayout module ($PYTHON_EXE):
#   python layout/plot.py build/gds/cdc_core.gds doc/cdc_core_layout.png
import os
import sys

import klayout.db  # noqa: F401  (loads the layout engine for LayoutView)
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.zoom_fit()
view.save_image(png, 900, 1100)
