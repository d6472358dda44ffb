#!/usr/bin/env python3
"""A damaged copy of a LEF: the first pin RECT of MACRO moved by DX um (off its shape), or with
--size its SIZE width changed by DX um.
Usage: damage_lef.py IN.lef MACRO[,MACRO...] DX OUT.lef [--size] (in each MACRO named)"""
import sys

src, macros, dx, out = sys.argv[1], sys.argv[2].split(","), float(sys.argv[3]), sys.argv[4]
size = sys.argv[5:6] == ["--size"]
lines, macro, pin, done = open(src).read().splitlines(), None, "?", set()
for i, l in enumerate(lines):
    w = l.split()
    if w[:1] == ["MACRO"]:
        macro = w[1] if w[1] in macros else None
    elif size and macro and macro not in done and w[:1] == ["SIZE"]:
        lines[i] = l[: len(l) - len(l.lstrip())] + f"SIZE {float(w[1]) + dx:.3f} BY {w[3]} ;"
        done.add(macro)
        print(f"damage: {macro} SIZE width changed by {dx} um")
    elif size:
        continue
    elif w[:1] == ["PIN"] and macro:
        pin = w[1]
    elif macro and macro not in done and w and w[0] == "RECT":
        x0, y0, x1, y1 = (float(v) for v in w[1:5])
        lines[i] = l[: len(l) - len(l.lstrip())] + f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
        done.add(macro)
        print(f"damage: {macro} pin {pin} RECT moved by {dx} um")
if set(macros) - done:
    sys.exit(f"damage_lef: no {'SIZE' if size else 'pin RECT'} in MACRO {', '.join(sorted(set(macros) - done))}")
open(out, "w").write("\n".join(lines) + "\n")
