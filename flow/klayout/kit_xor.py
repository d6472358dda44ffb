"""No cell of ours may be a kit cell: each of our cells against every sky130_fd_sc_hd cell on diff
(65/20), poly (66/20), li1 (67/20) and met1 (68/20), flattened, in each of the four orientations a
cell can be placed in (as drawn, mirrored left-right, mirrored top-bottom, turned 180), aligned
by the shapes themselves (not the cell's origin: a copy moved by a few nm is still a copy). A cell
is a copy when the XOR of the four layers is less than COPY_FRACTION of their union, in any
orientation and alignment: a kit cell renamed, mirrored, moved, or with a speck added or removed
is caught; a cell of our own shares the kit's rails but little else (the library's closest is
about half its union apart). Cells of equal width share their met1 rails, so the four layers are
judged together.

Alignments tried: the moves on which the cells' own shapes agree, by vote: every shape of ours
(a merged polygon of one layer) against every kit shape of the same layer and about its size
(SIZE_NM) votes for the move that puts its centre on the other's, and the VOTED moves with the
most votes are tried (a
copy keeps the kit's shapes, so its true move gathers a vote from each; specks added anywhere,
on every layer, add shapes of their own and move no vote); beside them the lower-left and
upper-right corners of each layer's bounding box and of all four together. A pair whose layer
areas alone put the XOR above the limit (XOR >= |A - B|, union <= A + B, per layer) is not
aligned at all.

Usage (klayout's Python): kit_xor.py OURS.gds CELLS.txt OUT.txt [--name SET] [--kit KIT.gds]
Prints per cell `PASS|FAIL <SET> <cell> kitxor ...` with the closest kit cell, its XOR share of
the union, the orientation and the move.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402

COPY_FRACTION = 0.02   # spec/limits.toml, [gate.kitxor]
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
# orientation: (name, klayout transformation about the origin; mirrored shapes are moved back
# into place by the alignment)
ORIENTS = [("R0", 0, False), ("MY", 2, True), ("MX", 0, True), ("R180", 2, False)]


def is_copy(fraction):
    """A cell whose XOR against a kit cell is below COPY_FRACTION of the union is that cell."""
    return fraction < COPY_FRACTION


def layers(db, layout, cell):
    return [db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged() for ld in LAYERS]


def oriented(db, regs, name):
    """The four layers in orientation `name` (about the origin)."""
    _, rot, mirror = next(o for o in ORIENTS if o[0] == name)
    t = db.Trans(rot, mirror, 0, 0)
    return [r.transformed(t) for r in regs]


def anchors(regs):
    """{key: point} to align by: each layer's box corners and the corners of the four together."""
    pts, total = {}, None
    for k, r in enumerate(regs):
        if r.is_empty():
            continue
        b = r.bbox()
        pts[(k, "ll")], pts[(k, "ur")] = b.p1, b.p2
        total = b if total is None else total + b
    if total is not None:
        pts[("all", "ll")], pts[("all", "ur")] = total.p1, total.p2
    return pts


VOTED = 3      # moves tried from the shapes' vote, the most voted first
SIZE_NM = 20   # shapes vote when their widths and heights are within this (a copy grown or shrunk a little)


def shapes(regs):
    """{(layer, width // SIZE_NM, height // SIZE_NM): [(width, height, centre x, centre y)]} of every
    polygon of the four layers."""
    out = {}
    for k, r in enumerate(regs):
        for p in r.each():
            b = p.bbox()
            out.setdefault((k, b.width() // SIZE_NM, b.height() // SIZE_NM), []).append(
                (b.width(), b.height(), (b.left + b.right) // 2, (b.bottom + b.top) // 2))
    return out


def alike(a, b):
    """Two shapes' widths (or heights, nm) close enough for them to vote: within SIZE_NM."""
    return abs(a - b) <= SIZE_NM


def voted(mine, theirs):
    """The VOTED moves (dx, dy) that put the most shapes of `mine` on shapes of `theirs` of the same
    layer and about the same size, centre on centre."""
    votes, kit_shapes = {}, theirs_cache(theirs)
    for (k, bw, bh), ours in shapes(mine).items():
        near = [s for dw in (-1, 0, 1) for dh in (-1, 0, 1) for s in kit_shapes.get((k, bw + dw, bh + dh), [])]
        for w, h, x, y in ours:
            for kw, kh, kx, ky in near:
                if alike(kw, w) and alike(kh, h):
                    votes[(kx - x, ky - y)] = votes.get((kx - x, ky - y), 0) + 1
    return [m for m, _ in sorted(votes.items(), key=lambda kv: (-kv[1], kv[0]))[:VOTED]]


_SHAPES = {}


def theirs_cache(theirs):
    """The kit cell's shape signatures, computed once per kit cell."""
    key = id(theirs)
    if key not in _SHAPES:
        _SHAPES[key] = shapes(theirs)
    return _SHAPES[key]


def moves(o, theirs):
    """Every move tried for our layers `o` onto `theirs`: the voted ones, then the box corners."""
    out = voted(o, theirs)
    t_anchor = anchors(theirs)
    for key, pa in anchors(o).items():
        pb = t_anchor.get(key)
        if pb is not None and (pb.x - pa.x, pb.y - pa.y) not in out:
            out.append((pb.x - pa.x, pb.y - pa.y))
    return out


def share(mine, theirs):
    """(XOR area, union area) of the four layers."""
    x = u = 0
    for a, b in zip(mine, theirs):
        x += (a ^ b).area()
        u += (a + b).merged().area()
    return x, u


def bound(mine, theirs):
    """The least XOR share the layer areas allow."""
    d = sum(abs(a.area() - b.area()) for a, b in zip(mine, theirs))
    s = sum(a.area() + b.area() for a, b in zip(mine, theirs))
    return d / s if s else 0.0


def closest(db, mine, kit_cells):
    """(share, kit cell, orientation, move in um) of the least XOR over every kit cell,
    orientation and alignment (kit cells in the order of the least share their areas allow; a
    pair that cannot come within 5 x COPY_FRACTION, or beat the best so far, is not aligned); that share and
    no cell when none comes that near; then the least share any kit cell's areas allow, and that
    cell."""
    # the search's reach: five times the copy fraction, so that no pair it leaves out is a copy
    best = (5 * COPY_FRACTION, None, "", (0.0, 0.0))
    order = sorted((bound(mine, t), k, t) for k, t in kit_cells)
    for low, kname, theirs in order:
        if low >= best[0]:
            break
        for oname, _, _ in ORIENTS:
            o = oriented(db, mine, oname)
            for dx, dy in moves(o, theirs):
                x, u = share([r.transformed(db.Trans(dx, dy)) for r in o], theirs)
                f = x / u if u else 0.0
                if f < best[0]:
                    best = (f, kname, oname, (dx / 1000, dy / 1000))
    return best + ((order[0][0], order[0][1]) if order else (1.0, "none"))


def main():
    import klayout.db as db
    args = sys.argv[1:]
    ours_gds, cells_file, out = args[:3]
    name = args[args.index("--name") + 1] if "--name" in args else "kitxor"
    kit_gds = args[args.index("--kit") + 1] if "--kit" in args else \
        os.path.join(kit.root(), "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    kl = db.Layout()
    kl.read(kit_gds)
    kit_cells = [(c.name, layers(db, kl, c)) for c in kl.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
    ours = db.Layout()
    ours.read(ours_gds)
    lines = []
    for cname in open(cells_file).read().split():
        c = ours.cell(cname)
        if c is None:
            lines.append(f"FAIL {name} {cname} kitxor not in {ours_gds}")
            continue
        f, kname, oname, (dx, dy), low, lname = closest(db, layers(db, ours, c), kit_cells)
        where = (f"{kname} ({oname}, moved {dx:+.3f}, {dy:+.3f} um)" if kname else
                 f"none within {5 * COPY_FRACTION:g}: by their layer areas alone every kit cell is at least {low:.3f} of the union "
                 f"apart ({lname} the nearest)")
        if kname and is_copy(f):
            lines.append(f"FAIL {name} {cname} kitxor a copy of {where}: XOR {f:.4f} of the union of diff, poly, li1, "
                         f"met1 (a copy below {COPY_FRACTION})")
        else:
            near = f"the closest {where}, XOR {f:.3f} of the union" if kname else where
            lines.append(f"PASS {name} {cname} kitxor differs from all {len(kit_cells)} kit cells: {near} (a copy below {COPY_FRACTION})")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
