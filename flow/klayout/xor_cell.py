#!/opt/eda/bin/python
"""Flattened XOR of selected GDS layers of one cell between two files.

usage: xor_cell.py A.gds B.gds CELL OUT LAYERS
  LAYERS  comma-separated layer/datatype list, e.g. 65/20,66/20,67/20,67/44,68/20
Writes OUT: first line PASS or "FAIL xor: N layers differ (...)", then per layer the
shape counts in A and B and, for a difference, its area (um^2), polygon count and
first boxes.  A layer empty in both files counts as equal; if every listed layer is
empty in both files nothing was compared and that is an error.
Exit 0 PASS, 1 FAIL, 2 error (missing file or cell, bad arguments).
"""
import os
import sys

OUT = None


def write_out(lines):
    tmp = "%s.tmp.%d" % (OUT, os.getpid())
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, OUT)


def error(msg):
    print("xor_cell.py: ERROR: " + msg, file=sys.stderr)
    if OUT:
        try:
            write_out(["ERROR " + msg])
        except OSError:
            pass
    sys.exit(2)


def main(argv):
    global OUT
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    fa, fb, cellname, OUT, layspec = argv[1:]
    OUT = os.path.abspath(OUT)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    try:
        import klayout.db as db
    except ImportError as e:
        error("cannot import klayout.db: %s" % e)
    layers = []
    for tok in layspec.split(","):
        tok = tok.strip()
        if not tok:
            continue
        try:
            l, d = tok.split("/")
            layers.append((int(l), int(d)))
        except ValueError:
            error("bad layer spec '%s' (want L/D)" % tok)
    if not layers:
        error("no layers given")
    lys = []
    for fn in (fa, fb):
        if not os.path.isfile(fn):
            error("file not found: " + fn)
        ly = db.Layout()
        try:
            ly.read(fn)
        except Exception as e:
            error("cannot read %s: %s" % (fn, e))
        c = ly.cell(cellname)
        if c is None:
            error("cell %s not in %s" % (cellname, fn))
        lys.append((ly, c))
    dbu = min(lys[0][0].dbu, lys[1][0].dbu)

    def region(ly, c, l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        it = c.begin_shapes_rec(li)
        r = db.Region(it, db.ICplxTrans(ly.dbu / dbu)) if ly.dbu != dbu else db.Region(it)
        r.merge()
        return r

    lines, bad, nonempty = [], [], 0
    for (l, d) in layers:
        ra = region(lys[0][0], lys[0][1], l, d)
        rb = region(lys[1][0], lys[1][1], l, d)
        if not (ra.is_empty() and rb.is_empty()):
            nonempty += 1
        x = ra ^ rb
        tag = "%d/%d" % (l, d)
        if x.is_empty():
            lines.append("%s: equal (A %d polygons, B %d polygons)" % (tag, ra.count(), rb.count()))
            continue
        area = x.area() * dbu * dbu
        bad.append(tag)
        only_a, only_b = (ra - rb), (rb - ra)
        lines.append("%s: DIFFERS area %.6f um^2 in %d polygons (A-only %d, B-only %d); A %d polygons, B %d polygons"
                     % (tag, area, x.count(), only_a.count(), only_b.count(), ra.count(), rb.count()))
        for which, rr in (("A-only", only_a), ("B-only", only_b)):
            for i, p in enumerate(rr.each()):
                if i >= 3:
                    break
                bb = p.bbox()
                lines.append("  %s box um (%.3f,%.3f;%.3f,%.3f)" % (
                    which, bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu))
    if nonempty == 0:
        error("all listed layers are empty in both files: nothing compared")
    head = "PASS" if not bad else "FAIL xor: %d of %d layers differ (%s)" % (len(bad), len(layers), ",".join(bad))
    write_out([head, "A: %s  B: %s  cell: %s  layers compared: %d (non-empty %d)"
               % (os.path.abspath(fa), os.path.abspath(fb), cellname, len(layers), nonempty)] + lines)
    print(head)
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
