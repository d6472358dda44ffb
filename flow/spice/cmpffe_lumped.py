#!/usr/bin/env python3
"""A sizing experiment for the CMPFFE: the circuit schematic with each inner net's extracted
wiring capacitance lumped to VGND, and optionally more fingers on some devices, written as a
netlist folder for cmpffe.py.

Usage: cmpffe_lumped.py EXTRACTED.cap.spice OUTDIR [DEV=FINGERS ...]
  e.g. cmpffe_lumped.py build/check/cmpffe/ext/cf__cmpffe_1.cap.spice build/sz A1p=2 A1n=2
then: cmpffe.py --netlists build/sz --models cells/cmpffe --out build/sz/res.txt --corners tt,ss
"""
import collections
import os
import re
import shutil
import sys

SRC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../cells/cmpffe")
FF = "cf__cmpffe_1"
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def caps(path):
    """Total capacitance per net (F) from the C lines of an extraction."""
    tot = collections.Counter()
    for line in open(path):
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            m = re.match(r"([\d.eE+-]+)([fpna]?)", w[3].lower())
            v = float(m.group(1)) * UNIT[m.group(2)]
            tot[w[1]] += v
            tot[w[2]] += v
    return tot


def main():
    ext, out, mods = sys.argv[1], sys.argv[2], sys.argv[3:]
    os.makedirs(out, exist_ok=True)
    for f in os.listdir(SRC):
        if f.endswith(".spice"):
            shutil.copy(os.path.join(SRC, f), out)
    path = os.path.join(out, FF + ".spice")
    text = open(path).read()
    ports = re.search(r"^\.subckt\s+" + FF + r"\s+(.*)$", text, re.M).group(1).split()
    extra = [f"Cw_{n} {n} VGND {c:.4g}" for n, c in sorted(caps(ext).items())
             if n not in ports and re.match(r"^[A-Za-z]\w*$", n) and not n.startswith("a_")]
    for m in mods:
        dev, n = m.split("=")
        lines = [l for l in text.splitlines() if re.match(r"^X" + dev + r"(_\d+)?\s", l)]
        if not lines:
            sys.exit(f"no device {dev}")
        for k in range(int(n) - len(lines)):
            extra.append(re.sub(r"^X(\S+)", lambda mm: f"X{mm.group(1)}_x{k}", lines[0]))
    text = text.replace(f".ends {FF}", "\n".join(extra) + f"\n.ends {FF}")
    open(path, "w").write(text)


if __name__ == "__main__":
    main()
