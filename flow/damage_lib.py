#!/usr/bin/env python3
"""A damaged copy of a Liberty file: every cell_rise and cell_fall value of CELL halved; or, with
--scale TABLE:FACTOR, only the first value of CELL's first TABLE group (cell_rise, rise_power,
...) multiplied by FACTOR.
Usage: damage_lib.py IN.lib CELL[,CELL...] OUT.lib [--scale TABLE:FACTOR]"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "spice"))
import liberty  # noqa: E402

NUM = r"-?\d+\.?\d*(?:e-?\d+)?"


def halve(g):
    vals = re.sub(NUM, lambda n: repr(float(n.group(0)) / 2), g.group(2))
    return g.group(1) + vals


def damage(text, cell, scale):
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not m:
        sys.exit(f"damage_lib: no cell {cell}")
    i, j = liberty.block_span(text, m.start())
    body = text[i:j]
    if scale:
        table, factor = scale
        g = re.search(r"(\b" + table + r"\s*\([^)]*\)\s*\{[^}]*?values\s*\(\s*\"\s*)(" + NUM + ")", body)
        if not g:
            sys.exit(f"damage_lib: no {table} table in {cell}")
        old = float(g.group(2))
        new = body[:g.start(2)] + repr(old * factor) + body[g.end(2):]
        print(f"damage: {cell} first {table} value {old} x {factor} = {old * factor!r}")
    else:
        new = re.sub(r"((?:cell_rise|cell_fall)\s*\([^)]*\)\s*\{[^}]*?values\s*\()([^;]*)", halve, body)
        if new == body:
            sys.exit(f"damage_lib: nothing halved in {cell}")
        print(f"damage: {cell} cell_rise/cell_fall halved")
    return text[:i] + new + text[j:]


args = sys.argv[1:]
scale = None
if "--scale" in args:
    k = args.index("--scale")
    t, f = args[k + 1].split(":")
    scale = (t, float(f))
    del args[k:k + 2]
src, cells, out = args[:3]
text = open(src).read()
for cell in cells.split(","):
    text = damage(text, cell, scale)
open(out, "w").write(text)
