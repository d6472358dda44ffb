#!/usr/bin/env python3
"""Rewrite Magic-extracted netlists in place with their capacitors in a fixed order.

Magic numbers and orders the parasitic capacitors of an extraction differently from run to run,
and ngspice's round-off, so its choice of time steps, follows the order: two extractions of
the same layout simulated to different sixth digits, and the check's Liberty, compared byte for
byte with lib/, could not be reproduced. Every `C` line becomes `C<k> a b value` with its two
nodes sorted, the lines sorted and numbered; the lines before the first capacitor stay first and
in order, everything after it (`.ends`, ...) follows the capacitors. A netlist already in this
form comes out unchanged.

Usage: canon.py NETLIST...   (flow/magic/cap.sh runs it on every <cell>.cap.spice it writes)
"""
import os
import sys


def canonical(text):
    head, caps, tail, in_caps = [], [], [], False
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in ("C", "c") and len(w) >= 4:
            a, b = sorted(w[1:3])
            caps.append(f"{a} {b} {' '.join(w[3:])}")
            in_caps = True
        elif in_caps or (w and w[0].lower() == ".ends"):
            in_caps = True
            tail.append(line)
        else:
            head.append(line)
    caps.sort()
    return "\n".join(head) + "\n" + "".join(f"C{k} {c}\n" for k, c in enumerate(caps)) + "\n".join(tail) + "\n"


def main(paths):
    for p in paths:
        text = canonical(open(p).read())
        tmp = p + ".partial"
        open(tmp, "w").write(text)
        os.replace(tmp, p)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
