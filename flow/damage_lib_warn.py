#!/usr/bin/env python3
"""A damaged copy of a Liberty file: the first rise_transition table removed (a reader must
warn). Usage: damage_lib_warn.py IN.lib OUT.lib"""
import re
import sys

src, out = sys.argv[1:3]
text = open(src).read()
m = re.search(r"rise_transition\s*\([^)]*\)\s*\{", text)
if not m:
    sys.exit("damage_lib_warn: no rise_transition")
depth = 0
for j in range(text.index("{", m.start()), len(text)):
    depth += {"{": 1, "}": -1}.get(text[j], 0)
    if depth == 0:
        break
open(out, "w").write(text[: m.start()] + text[j + 1:])
print("damage: first rise_transition removed")
