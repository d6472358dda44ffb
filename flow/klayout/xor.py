"""XOR, layer by layer, each cell's GDS against the GDS Magic wrote from our `.mag`.

Usage (klayout's Python): xor.py OURDIR RTDIR CELLS.txt LAYERS OUTDIR
OURDIR/<cell>.gds against RTDIR/<cell>.rt.gds, flattened, on LAYERS (`64/20,65/20,...`).
Writes OUTDIR/<cell>.xor: `PASS ...` when every layer's XOR is empty and the cell is not
empty, else `FAIL ...` naming layers and the first differing box.
"""
import os
import sys

import klayout.db as db

ours, rt, cells_file, layers, out = sys.argv[1:6]
specs = [tuple(int(v) for v in s.split("/")) for s in layers.split(",")]
for c in open(cells_file).read().split():
    a, b = db.Layout(), db.Layout()
    res = []
    try:
        a.read(os.path.join(ours, c + ".gds"))
        b.read(os.path.join(rt, c + ".rt.gds"))
    except Exception as e:  # a missing file is a failure of this cell, not of the run
        res.append(f"cannot read: {e}")
    total = 0
    if not res:
        ca, cb = a.cell(c), b.cell(c)
        if ca is None or cb is None:
            res.append("cell missing in one file")
        else:
            for l, d in specs:
                ra = db.Region(ca.begin_shapes_rec(a.layer(l, d)))
                rb = db.Region(cb.begin_shapes_rec(b.layer(l, d)))
                total += ra.area()
                x = ra ^ rb
                if not x.is_empty():
                    res.append(f"{l}/{d} differs by {x.area() * a.dbu * a.dbu:.4f} um2 at {x.bbox().to_dtype(a.dbu)}")
            if total == 0:
                res.append("nothing drawn on the compared layers")
    with open(os.path.join(out, c + ".xor"), "w") as f:
        if res:
            f.write(f"FAIL {len(res)} layers differ: " + "; ".join(res) + "\n")
        else:
            f.write(f"PASS .mag round trip equal on {len(specs)} layers\n")
