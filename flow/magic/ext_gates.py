#!/usr/bin/env python3
"""Gate points of the devices a Magic extraction (.ext) found, chosen by gate net and a
terminal net: e.g. every finger of the CMPFFE's feedback M6 (gate clk_pb, drain B, P type).

Usage: ext_gates.py CELL.ext --gate NET --terminal NET [--model SUBSTR] [--count N]
Prints `x,y;x,y;...` in um (for `crossfinger damage polycut:...`); exits 1 when none match.
"""
import argparse
import shlex
import sys

ap = argparse.ArgumentParser()
ap.add_argument("ext")
ap.add_argument("--gate", required=True)
ap.add_argument("--terminal", required=True)
ap.add_argument("--model", default="")
ap.add_argument("--count", type=int, default=0, help="exactly this many devices must match")
a = ap.parse_args()
unit = None
pts = []
for line in open(a.ext):
    w = shlex.split(line)
    if not w:
        continue
    if w[0] == "scale":
        unit = int(w[3]) / 1e8  # lambda in um
    if w[0] != "device" or a.model not in w[2]:
        continue
    x, y = int(w[3]), int(w[4])
    nets = [t for t in w[7:] if not t.replace(",", "").replace("-", "").isdigit() and "=" not in t]
    # substrate, gate, then the terminals
    if len(nets) >= 3 and nets[1] == a.gate and a.terminal in nets[2:]:
        pts.append((x * unit, y * unit))
if unit is None or not pts:
    sys.exit(f"{a.ext}: no device with gate {a.gate} and terminal {a.terminal}")
if a.count and len(pts) != a.count:
    sys.exit(f"{a.ext}: {len(pts)} devices with gate {a.gate} and terminal {a.terminal}, expected {a.count}")
print(";".join(f"{x:.3f},{y:.3f}" for x, y in pts))
