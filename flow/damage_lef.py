#!/usr/bin/env python3
"""A damaged copy of a LEF: the first pin RECT of MACRO moved by DX um (off its shape).
Usage: damage_lef.py IN.lef MACRO DX OUT.lef"""
import sys

src, macro, dx, out = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
lines, inside, done = open(src).read().splitlines(), False, False
for i, l in enumerate(lines):
    w = l.split()
    if w[:2] == ["MACRO", macro]:
        inside = True
    elif inside and not done and w and w[0] == "RECT":
        x0, y0, x1, y1 = (float(v) for v in w[1:5])
        lines[i] = l[: len(l) - len(l.lstrip())] + f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
        done = True
        print(f"damage: {macro} pin RECT moved by {dx} um")
if not done:
    sys.exit(f"damage_lef: no pin RECT in MACRO {macro}")
open(out, "w").write("\n".join(lines) + "\n")
