"""A PNG of each cell's layout (KLayout batch render with the kit's layer colours).
Usage (klayout's Python): png.py GDSDIR CELLS.txt OUTDIR"""
import os
import sys

import klayout.lay as lay
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
pdk = kit.root()

gdsdir, cells_file, out = sys.argv[1:4]
os.makedirs(out, exist_ok=True)
lyp = os.path.join(pdk, f"libs.tech/klayout/tech/{kit.name()}.lyp")
for c in open(cells_file).read().split():
    v = lay.LayoutView()
    v.load_layout(os.path.join(gdsdir, c + ".gds"), 0)
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    v.max_hier()
    v.zoom_fit()
    v.save_image(os.path.join(out, c + ".png"), 1200, 900)
