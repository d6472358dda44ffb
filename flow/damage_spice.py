#!/usr/bin/env python3
"""Damaged copies of a SPICE cell: two ports swapped, one device's gate cut from its net, or one
device drawn long.

Usage: damage_spice.py IN.spice OUT.spice swap:P1,P2 | cut:DEVICE | long:DEVICE,L
swap exchanges two names on the .subckt line (the cell's D wired where EN_B is expected);
cut ties DEVICE's gate (every finger DEVICE_k of it) to VPWR instead of its net (a pfet then
never turns on); long sets the gate length l= of every finger of DEVICE to L um."""
import sys

src, out, what = sys.argv[1:4]
lines = open(src).read().splitlines()
done = False
for i, l in enumerate(lines):
    w = l.split()
    if what.startswith("swap:") and w and w[0].lower() == ".subckt":
        a, b = what[5:].split(",")
        w = [b if x == a else a if x == b else x for x in w]
        lines[i] = " ".join(w)
        done = True
    elif what.startswith("cut:") and w and (w[0] == what[4:] or w[0].startswith(what[4:] + "_")):
        w[2] = "VPWR"
        lines[i] = " ".join(w)
        done = True
    elif what.startswith("long:") and w and (w[0] == what[5:].split(",")[0] or w[0].startswith(what[5:].split(",")[0] + "_")):
        length = what.split(",")[1]
        w = [f"l={length}" if x.lower().startswith("l=") else x for x in w]
        lines[i] = " ".join(w)
        done = True
if not done:
    sys.exit(f"damage_spice: {what} found nothing in {src}")
open(out, "w").write("\n".join(lines) + "\n")
print(f"damage: {what}")
