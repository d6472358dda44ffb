"""Run the kit's KLayout deck once on a GDS whose top places many cells, then give each cell
its own verdict by where the markers fall.

Usage (klayout's Python): drc_split.py ARRAY.gds TOP CELLS.txt OUTDIR
Writes OUTDIR/<cell>.kdrc: first line `PASS 0 KLayout deck items` or `FAIL n ...`, then the
items (category and first box). Every rule group is off by default in the deck: feol, beol and
offgrid are switched on here; the run must leave a fresh report, else this exits 2.
"""
import os
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
import jobslots  # noqa: E402
pdk = kit.root()

gds, top, cells_file, out = sys.argv[1:5]
deck = os.path.join(pdk, f"libs.tech/klayout/drc/{kit.name()}_mr.drc")
report = os.path.join(out, "kdrc.lyrdb")
cells = open(cells_file).read().split()
if os.path.exists(report):
    os.remove(report)
start = time.time()
# KLayout's threads are job slots too: ours and a second one if make has one free now (thr=1 or 2)
with jobslots.hold(2) as thr:
    r = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                        "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                        "-rd", f"thr={thr}"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
if r.returncode != 0 or not os.path.exists(report) or os.path.getmtime(report) < start - 1:
    print(r.stdout[-2000:])
    sys.exit(2)

lay = db.Layout()
lay.read(gds)
# The deck runs in deep (hierarchical) mode: a marker belongs to the cell it was found in, in
# that cell's coordinates. A context owns the markers of every cell in its tree; a marker in a
# cell shared by many contexts (a tap, one of our cells) fails each of them.
tree = {}
for c in cells:
    cell = lay.cell(c)
    if cell is None:
        print(f"drc_split: no cell {c} in {gds}")
        sys.exit(2)
    tree[c] = {lay.cell(i).name for i in cell.called_cells()} | {c}

db_ = rdb.ReportDatabase("")
db_.load(report)
items = {c: [] for c in cells}
for it in db_.each_item():
    cat = db_.category_by_id(it.category_id()).name()
    where = db_.cell_by_id(it.cell_id()).name()
    box = None
    for v in it.each_value():
        for kind in ("box", "polygon", "edge_pair", "edge"):
            if getattr(v, "is_" + kind)():
                g = getattr(v, kind)()
                box = g if kind == "box" else g.bbox()
                break
        if box is not None:
            break
    owners = [c for c in cells if where in tree[c]]
    if not owners:
        # A marker in the array top itself (between contexts) still fails every context.
        owners = cells
    for c in owners:
        items[c].append(f"{cat} in {where} at {box}")

for c in cells:
    with open(os.path.join(out, c + ".kdrc"), "w") as f:
        n = len(items[c])
        if n == 0:
            f.write("PASS 0 KLayout deck items (feol, beol, offgrid)\n")
        else:
            cats = sorted(set(i.split(" ")[0] for i in items[c]))
            f.write(f"FAIL {n} KLayout deck items: {', '.join(cats)}\n")
            f.write("\n".join(items[c]) + "\n")
