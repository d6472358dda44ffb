"""Put our standard cells in the contexts a block gives them, for DRC.

Usage (klayout's Python): rows.py CELLSET_ARRAY.gds CELLS.txt OUT.gds OUTCELLS.txt [--no-abutment]
Writes OUT.gds with, for every cell C, a top `C__tapped` (the kit's tapvpwrvgnd_1, C, the tap
again: the kit's cells are only placed, never copied), and a top `abutment`: one row per cell
A holding, for every cell B, A B A(MY) B(MY) side by side, rows alternately flipped MX so that
they share rails, a tap at each row end (not with --no-abutment). OUTCELLS.txt lists the tops
to check.
"""
import os
import sys

import klayout.db as db

src, cells_file, out, out_cells = sys.argv[1:5]
abutment = "--no-abutment" not in sys.argv[5:]
cells = open(cells_file).read().split()
pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
kit_gds = os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
HEIGHT = 2.72

lay = db.Layout()
lay.read(src)
if lay.cell("array") is not None:
    lay.delete_cell(lay.cell("array").cell_index())
kit = db.Layout()
kit.read(kit_gds)
tap_src = kit.cell(TAP)
tap = lay.create_cell(TAP)
tap.copy_tree(tap_src)
dbu = lay.dbu


def width(name):
    """Cell width from its boundary: prBoundary (ours) or areaid.sc (81/4)."""
    c = lay.cell(name)
    for l, d in ((235, 4), (81, 4)):
        li = lay.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox().width()
    sys.exit(f"rows: {name} has no boundary (235/4 or 81/4)")


tap_w = width(TAP)


def place(top, name, x, y, mirror_y=False, flip_x=False):
    """Place cell `name` with its lower-left boundary corner at (x, y) (dbu)."""
    c = lay.cell(name)
    w = width(name) if name != TAP else tap_w
    # MY: mirror about the y axis (x -> -x), then shift back by the width.
    # MX (flip_x): mirror about the x axis, then shift up by the height.
    h = int(round(HEIGHT / dbu))
    if mirror_y and flip_x:
        t = db.Trans(db.Trans.R180, db.Vector(x + w, y + h))
    elif mirror_y:
        t = db.Trans(db.Trans.M90, db.Vector(x + w, y))
    elif flip_x:
        t = db.Trans(db.Trans.M0, db.Vector(x, y + h))
    else:
        t = db.Trans(db.Trans.R0, db.Vector(x, y))
    top.insert(db.CellInstArray(c.cell_index(), t))
    return w


tops = []
for c in cells:
    t = lay.create_cell(c + "__tapped")
    x = place(t, TAP, 0, 0)
    x += place(t, c, x, 0)
    place(t, TAP, x, 0)
    tops.append(t.name)

ab = lay.create_cell("abutment")
h = int(round(HEIGHT / dbu))
for row, a in enumerate(cells if abutment else []):
    y = row * h
    flip = row % 2 == 1
    x = place(ab, TAP, 0, y, flip_x=flip)
    last_tap = 0
    for b in cells:
        # A tap between groups keeps every diffusion within the latch-up distance (LU.2/3),
        # as a block's tap rows do.
        if (x - last_tap) * dbu > 10.0:
            last_tap = x
            x += place(ab, TAP, x, y, flip_x=flip)
        for name, my in ((a, False), (b, False), (a, True), (b, True)):
            x += place(ab, name, x, y, mirror_y=my, flip_x=flip)
    place(ab, TAP, x, y, flip_x=flip)
if abutment:
    tops.append("abutment")

# One top holding every context apart, for a single KLayout run split per context.
allc = lay.create_cell("drc_array")
y = 0
for name in tops:
    c = lay.cell(name)
    bb = c.bbox()
    allc.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Vector(-bb.left, y - bb.bottom))))
    y += bb.height() + int(10 / dbu)

lay.write(out)
with open(out_cells, "w") as f:
    f.write("\n".join(tops) + "\n")
