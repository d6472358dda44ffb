"""A damaged copy for the kit XOR: a cell of ours that only places a kit cell (placement, not
a copy), which the XOR must call equal. Usage: kit_placed.py KITCELL OURNAME OUT.gds"""
import os
import sys

import klayout.db as db
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
pdk = kit.root()

kitcell, ourname, out = sys.argv[1:4]
lay = db.Layout()
lay.read(os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
top = lay.create_cell(ourname)
top.insert(db.CellInstArray(lay.cell(kitcell).cell_index(), db.Trans()))
top.write(out) if hasattr(top, "write") else lay.write(out)
