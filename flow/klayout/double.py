"""Put our double-height cells in the contexts a block gives them, for DRC.

Usage (klayout's Python): double.py DOUBLE_ARRAY.gds DOUBLE_CELLS.txt SINGLE_ARRAY.gds SINGLE_CELLS.txt
                          OUT.gds OUTCELLS.txt
A double-height cell spans two unithd rows: the lower one upright, the upper one flipped (MX),
VGND - VPWR - VGND. For every double cell D a top `D__tapped`: the kit's tapvpwrvgnd_1 in both
rows at both ends of D. And a top `double_abutment`: the double cells abutted in pairs (R0|R0, MY|MY,
R0|MY) with taps between pairs, then beside single-height cells in the rows they span (every single cell in the
lower row upright and in the upper row flipped), taps at the row ends and every 10 um. The kit's
cells are only placed, never copied.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import placing  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
pdk = kit.root()

dsrc, dcells_file, ssrc, scells_file, out, out_cells = sys.argv[1:7]
dcells = open(dcells_file).read().split()
scells = open(scells_file).read().split()
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
H = placing.HEIGHT_UM

lay = db.Layout()
lay.read(dsrc)
for extra in (ssrc, os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")):
    other = db.Layout()
    other.read(extra)
    for name in (scells if extra == ssrc else [TAP]):
        c = lay.create_cell(name)
        c.copy_tree(other.cell(name))
for junk in ("array",):
    if lay.cell(junk) is not None:
        lay.delete_cell(lay.cell(junk).cell_index())
dbu = lay.dbu
h = int(round(H / dbu))


def place(top, name, x, y, mirror_y=False, flip_x=False):
    """Place `name` with its lower-left boundary corner at (x, y) (see placing.place)."""
    return placing.place(lay, top, name, x, y, mirror_y, flip_x)


def taps(top, x):
    place(top, TAP, x, 0)
    return place(top, TAP, x, h, flip_x=True)


tops = []
for d in dcells:
    t = lay.create_cell(d + "__tapped")
    x = taps(t, 0)
    x += place(t, d, x, 0)
    taps(t, x)
    tops.append(t.name)

ab = lay.create_cell("double_abutment")
x = taps(ab, 0)
last = 0
for d in dcells:
    for e in dcells:
        # Abutted pairs R0|R0, MY|MY and R0|MY, taps between pairs: a double cell is wider than
        # half the kit's tap distance, so a block's tap rows come between every two of them.
        for pair in (((d, False), (e, False)), ((d, True), (e, True)), ((e, False), (d, True))):
            for name, my in pair:
                x += place(ab, name, x, 0, mirror_y=my)
            last = x
            x += taps(ab, x)
    # single-height cells in both rows beside the double cell
    for s in scells:
        ws = place(ab, s, x, 0)
        place(ab, s, x, h, flip_x=True)
        x += ws
        if (x - last) * dbu > 10.0:
            last = x
            x += taps(ab, x)
    x += place(ab, d, x, 0, mirror_y=True)
taps(ab, x)
tops.append("double_abutment")

placing.drc_array(lay, tops)
lay.write(out)
with open(out_cells, "w") as f:
    f.write("\n".join(tops) + "\n")
