"""Check a LEF against the GDS of its cells.

Usage (klayout's Python): lef_vs_gds.py LIB.lef GDSDIR OUT.txt [--name SET]
For every MACRO: SIZE equals the cell's prBoundary (origin 0 0); every PIN RECT lies on a text
of the same name on the layer's label purpose inside it, and is covered by the layer's pin
purpose and (for routing layers) its drawing. Writes `PASS|FAIL name macro lef detail` lines.
"""
import os
import re
import sys

import klayout.db as db

LAYERS = {  # LEF layer: (drawing, pin, label)
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "nwell": ((64, 20), (64, 16), (64, 5)),
    "pwell": (None, (122, 16), (64, 59)),
}

lef, gdsdir, out = sys.argv[1:4]
name = sys.argv[5] if len(sys.argv) > 5 and sys.argv[4] == "--name" else "lef"


def parse(text):
    macros = {}
    cur = pin = layer = None
    for raw in text.splitlines():
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"size": None, "origin": None, "pins": []})
        elif cur is None:
            continue
        elif w[0] == "SIZE":
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "ORIGIN":
            cur["origin"] = (float(w[1]), float(w[2]))
        elif w[0] == "PIN":
            pin = w[1]
        elif w[0] == "OBS":
            pin = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin is not None:
            cur["pins"].append((pin, layer, tuple(float(v) for v in w[1:5])))
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
    return macros


macros = parse(open(lef).read())
lines = []
if not macros:
    lines.append(f"FAIL {name} - lef no MACRO in {lef}")
for m, info in sorted(macros.items()):
    bad = []
    path = os.path.join(gdsdir, m + ".gds")
    if not os.path.exists(path):
        lines.append(f"FAIL {name} {m} lef no GDS {path}")
        continue
    lay = db.Layout()
    lay.read(path)
    c = lay.cell(m)
    dbu = lay.dbu
    region = lambda ld: db.Region(c.begin_shapes_rec(lay.layer(*ld)))
    bound = region((235, 4)).bbox()
    if bound.empty():
        bad.append("no prBoundary")
    else:
        w, h = bound.width() * dbu, bound.height() * dbu
        # on the layout's grid: SIZE and the boundary are the same number of database units
        size = None if info["size"] is None else tuple(round(v / dbu) for v in info["size"])
        if size != (bound.width(), bound.height()) or bound.left != 0 or bound.bottom != 0:
            bad.append(f"SIZE {info['size']} but boundary {w:.3f} x {h:.3f} at ({bound.left * dbu}, {bound.bottom * dbu})")
    if info["origin"] not in (None, (0.0, 0.0)):
        bad.append(f"ORIGIN {info['origin']}")
    texts = {}
    for lname, (_, _, lab) in LAYERS.items():
        for s in c.begin_shapes_rec(lay.layer(*lab)):
            if s.shape().is_text():
                t = s.shape().text.transformed(s.trans())
                texts.setdefault((lname, t.string), []).append(t.x)
                texts[(lname, t.string)].append(t.y)
    for pin, lname, (x0, y0, x1, y1) in info["pins"]:
        if lname not in LAYERS:
            bad.append(f"pin {pin} on unknown layer {lname}")
            continue
        drw, pinl, _ = LAYERS[lname]
        pts = texts.get((lname, pin), [])
        g0, g1, g2, g3 = (round(v / dbu) for v in (x0, y0, x1, y1))
        inside = any(g0 <= pts[k] <= g2 and g1 <= pts[k + 1] <= g3 for k in range(0, len(pts), 2))
        if not inside:
            bad.append(f"pin {pin} RECT {x0} {y0} {x1} {y1} on {lname} has no {pin} label inside")
        box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
        for what, ld in (("pin shape", pinl), ("drawing", drw)):
            if ld is not None and not (box - region(ld)).is_empty():
                bad.append(f"pin {pin} RECT {x0} {y0} {x1} {y1} not covered by {lname} {what}")
    if not info["pins"]:
        bad.append("no pins")
    lines.append((f"FAIL {name} {m} lef " + "; ".join(bad[:3])) if bad else f"PASS {name} {m} lef {len(info['pins'])} pin shapes on their labels, SIZE = boundary")
open(out, "w").write("\n".join(lines) + "\n")
print("\n".join(l for l in lines if l.startswith("FAIL")) or f"{len(lines)} macros checked")
