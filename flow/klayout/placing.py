"""Placing cells in rows for DRC contexts (shared by rows.py and double.py).

Cells are placed by their boundary (prBoundary 235/4 for ours, areaid.sc 81/4 for the kit's):
`place` puts a cell's lower-left boundary corner at (x, y) in one unithd row, upright or
mirrored (MY), flipped within the row (MX) or both.
"""
import sys

import klayout.db as db

HEIGHT_UM = 2.72
_widths = {}


def width(lay, name):
    """Cell width (dbu) from its boundary."""
    c = lay.cell(name)
    for l, d in ((235, 4), (81, 4)):
        li = lay.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox().width()
    sys.exit(f"placing: {name} has no boundary (235/4 or 81/4)")


def place(lay, top, name, x, y, mirror_y=False, flip_x=False):
    """Place `name` in `top` with its lower-left boundary corner at (x, y) (dbu); returns its
    width. MY mirrors about the y axis and shifts back by the width; MX (flip_x) mirrors about
    the x axis and shifts up by one row."""
    c = lay.cell(name)
    key = (id(lay), name)
    if key not in _widths:
        _widths[key] = width(lay, name)
    w = _widths[key]
    h = int(round(HEIGHT_UM / lay.dbu))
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


def drc_array(lay, tops):
    """One top `drc_array` holding every context apart (10 um), for a single KLayout run."""
    allc = lay.create_cell("drc_array")
    y = 0
    for name in tops:
        c = lay.cell(name)
        bb = c.bbox()
        allc.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Vector(-bb.left, y - bb.bottom))))
        y += bb.height() + int(10 / lay.dbu)
    return allc
