#!/usr/bin/env python3
"""A damaged copy of a Liberty file: every cell_rise and cell_fall value of CELL halved.
Usage: damage_lib.py IN.lib CELL[,CELL...] OUT.lib"""
import re
import sys


def halve(g):
    vals = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda n: repr(float(n.group(0)) / 2), g.group(2))
    return g.group(1) + vals


def damage(text, cell):
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not m:
        sys.exit(f"damage_lib: no cell {cell}")
    depth, i = 0, text.index("{", m.start())
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
    body = text[i:j]
    new = re.sub(r"((?:cell_rise|cell_fall)\s*\([^)]*\)\s*\{[^}]*?values\s*\()([^;]*)", halve, body)
    if new == body:
        sys.exit(f"damage_lib: nothing halved in {cell}")
    print(f"damage: {cell} cell_rise/cell_fall halved")
    return text[:i] + new + text[j:]


src, cells, out = sys.argv[1:4]
text = open(src).read()
for cell in cells.split(","):
    text = damage(text, cell)
open(out, "w").write(text)
