#!/opt/eda/bin/python
"""Wrap a standard cell between two kit tap cells.

usage: wrap_taps.py IN.gds CELL OUT.gds [--kit KIT.gds] [--tap TAPCELL]

Writes OUT.gds whose top cell is CELL__tapped, holding CELL at (0,0) and
sky130_fd_sc_hd__tapvpwrvgnd_1 abutting on the left (x = -tapwidth) and on the
right (x = cell width).  Widths come from the cell boundary layer (235/4
prBoundary, 236/0, else 81/4 areaid.sc); a cell with none of these is an error.
The tap cell is read from the kit GDS at run time (never copied into a repo).
Exit 0 on success, 2 on any error.
"""
import os
import sys

try:
    import klayout.db as db
except ImportError as e:  # pragma: no cover
    print("wrap_taps: cannot import klayout.db: %s" % e, file=sys.stderr)
    sys.exit(2)

BOUNDARY_LAYERS = [(235, 4), (236, 0), (81, 4)]


def die(msg):
    print("wrap_taps: ERROR: " + msg, file=sys.stderr)
    sys.exit(2)


def boundary(layout, cell):
    for (l, d) in BOUNDARY_LAYERS:
        li = layout.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox(), "%d/%d" % (l, d)
    return None, None


def main(argv):
    args = list(argv[1:])
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    import kit as pdk_kit  # noqa: E402
    kit = os.path.join(pdk_kit.root(), "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    tapname = "sky130_fd_sc_hd__tapvpwrvgnd_1"
    pos = []
    i = 0
    while i < len(args):
        if args[i] == "--kit":
            kit = args[i + 1]; i += 2
        elif args[i] == "--tap":
            tapname = args[i + 1]; i += 2
        else:
            pos.append(args[i]); i += 1
    if len(pos) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    src, cellname, out = pos
    for f in (src, kit):
        if not os.path.isfile(f):
            die("file not found: " + f)

    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(cellname)
    if cell is None:
        die("cell %s not in %s" % (cellname, src))
    topname = cellname + "__tapped"
    if ly.cell(topname) is not None:
        die("%s already contains %s" % (src, topname))

    kly = db.Layout()
    kly.read(kit)
    ktap = kly.cell(tapname)
    if ktap is None:
        die("tap cell %s not in %s" % (tapname, kit))
    if kly.dbu != ly.dbu:
        die("dbu mismatch: %s %g vs kit %g" % (src, ly.dbu, kly.dbu))

    tap = ly.cell(tapname)
    if tap is None:
        tap = ly.create_cell(tapname)
        tap.copy_tree(ktap)

    cb, clay = boundary(ly, cell)
    tb, tlay = boundary(ly, tap)
    if cb is None:
        die("cell %s has no boundary shape on %s" % (cellname, BOUNDARY_LAYERS))
    if tb is None:
        die("tap cell has no boundary shape")
    if cb.left != 0 or cb.bottom != 0:
        die("cell %s boundary (%s on %s) does not start at the origin" % (cellname, cb, clay))
    if cb.height() != tb.height():
        die("cell height %d differs from tap height %d" % (cb.height(), tb.height()))

    top = ly.create_cell(topname)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(-tb.right, 0)))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(cb.right - tb.left, 0)))

    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(top.cell_index())  # top and its subtree only
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out, opt)
    print("wrap_taps: wrote %s: %s = tap@%d + %s(w=%d on %s) + tap@%d (dbu %g)"
          % (out, topname, -tb.right, cellname, cb.width(), clay, cb.right, ly.dbu))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
