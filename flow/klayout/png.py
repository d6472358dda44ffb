"""A PNG of each cell's layout (KLayout batch render with the kit's layer colours).
Usage (klayout's Python): png.py GDSDIR CELLS.txt OUTDIR"""
import os
import sys

import klayout.lay as lay

gdsdir, cells_file, out = sys.argv[1:4]
os.makedirs(out, exist_ok=True)
pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
lyp = os.path.join(pdk, "libs.tech/klayout/tech/sky130A.lyp")
for c in open(cells_file).read().split():
    v = lay.LayoutView()
    v.load_layout(os.path.join(gdsdir, c + ".gds"), 0)
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    v.max_hier()
    v.zoom_fit()
    v.save_image(os.path.join(out, c + ".png"), 1200, 900)
