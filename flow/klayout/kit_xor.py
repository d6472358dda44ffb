"""No cell of ours may equal a kit cell: XOR diff, poly, li1 and met1 of each of our cells
against every sky130_fd_sc_hd cell (flattened, cell coordinates). Cells of equal width share
their met1 rails, so "equal" means equal on all four layers (a layer empty in both is equal).

Usage (klayout's Python): kit_xor.py OURS.gds CELLS.txt OUT.txt [--name SET]
"""
import os
import sys

import klayout.db as db
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
pdk = kit.root()

ours_gds, cells_file, out = sys.argv[1:4]
name = sys.argv[5] if len(sys.argv) > 5 and sys.argv[4] == "--name" else "kitxor"
kit = db.Layout()
kit.read(os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]


def layers(layout, cell):
    return [db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged() for ld in LAYERS]


kit_cells = [(c.name, layers(kit, c)) for c in kit.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
ours = db.Layout()
ours.read(ours_gds)
lines = []
for cname in open(cells_file).read().split():
    c = ours.cell(cname)
    if c is None:
        lines.append(f"FAIL {name} {cname} kitxor not in {ours_gds}")
        continue
    mine = layers(ours, c)
    same = [kn for kn, kl in kit_cells if all((a ^ b).is_empty() for a, b in zip(mine, kl))]
    if same:
        lines.append(f"FAIL {name} {cname} kitxor equal to {', '.join(same)} on diff, poly, li1, met1")
    else:
        lines.append(f"PASS {name} {cname} kitxor differs from all {len(kit_cells)} kit cells")
open(out, "w").write("\n".join(lines) + "\n")
