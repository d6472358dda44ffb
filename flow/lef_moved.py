#!/usr/bin/env python3
"""A LEF with one pin of each cell moved (flow/damage_lef.py, its `damage: <cell> pin <pin> RECT`
lines) must be caught by LEF vs GDS (flow/klayout/lef_vs_gds.py), cell by cell, naming the pin.

Usage: lef_moved.py DAMAGE_LOG RESULTS NAME UM CELLS.txt [--size]   (PASS|FAIL NAME <cell> ... per cell;
       --size: each cell's SIZE width changed instead, and the verdict must name SIZE)
"""
import re
import sys


def main():
    damage_log, results, name, um, cells = sys.argv[1:6]
    moved = dict(re.findall(r"^damage: (\S+) pin (\S+) RECT", open(damage_log).read(), re.M))
    found = open(results).read() if results else ""
    if sys.argv[6:7] == ["--size"]:
        # the SIZE changed: every cell's verdict must name SIZE
        for cell in open(cells).read().split():
            m = re.search(rf"^FAIL {re.escape(name)} {re.escape(cell)} lef .*SIZE.*$", found, re.M)
            print(f"PASS {name} {cell} caught: SIZE width {um} um off named ({m.group(0)[:120]})" if m else
                  f"FAIL {name} {cell} SIZE width {um} um off NOT caught")
        return 0
    for cell in open(cells).read().split():
        pin = moved.get(cell)
        if pin and re.search(rf"^FAIL {re.escape(name)} {re.escape(cell)} .*pin {re.escape(pin)} RECT", found, re.M):
            print(f"PASS {name} {cell} caught: pin {pin} moved {um} um named")
        else:
            line = next((l for l in found.splitlines() if f" {cell} " in l), "no line")
            print(f"FAIL {name} {cell} moved pin {pin or '?'} {um} um NOT caught: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
