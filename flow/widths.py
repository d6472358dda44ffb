#!/usr/bin/env python3
"""Least area: every cell of ours no wider (in 0.46 um sites) than its kit counterpart.

A cell that is wider fails unless OPEN.md (the one list of figures not yet met,
flow/open_list.py) has its row `widths <cell>` with the kit's width as the target and the width
measured now; a row whose cell is no longer wider, or that names a cell not built, fails too,
so the list cannot go stale. Kit widths from the kit's LEF (SIZE), ours from `crossfinger cells`
(widths.txt).
Usage: widths.py --widths FILE --kit-lef LEF --open OPEN.md [--name NAME] > results
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import open_list  # noqa: E402

SITE_NM = 460


def kit_sites(lef_path):
    """Kit macro name -> width in sites, from its SIZE line."""
    sites, name = {}, None
    for line in open(lef_path):
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            name = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY", line)
        if m and name:
            sites[name] = round(float(m.group(1)) * 1000) // SITE_NM
            name = None
    return sites


def no_wider(ours, kit):
    """Our width in sites no larger than the kit counterpart's (spec/limits.toml, [gate.widths])."""
    return ours <= kit


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--widths", required=True)
    ap.add_argument("--kit-lef", required=True)
    ap.add_argument("--open", required=True, help="OPEN.md, the list of figures not yet met")
    ap.add_argument("--name", default="widths")
    a = ap.parse_args()
    kit = kit_sites(a.kit_lef)
    judge = open_list.Judge(a.open, "widths")
    for line in open(a.widths):
        if not line.strip():
            continue
        cell, um = line.split()[:2]
        ours = round(float(um) * 1000) // SITE_NM
        kname = cell.replace("cf__", "sky130_fd_sc_hd__")
        k = kit.get(kname)
        if k is None:
            print(f"FAIL {a.name} {cell}: no kit counterpart {kname} in {a.kit_lef}")
            continue
        print(judge.line(a.name, cell, no_wider(ours, k), f"<= {k} sites", f"{ours} sites", f"{ours} sites, kit {kname} {k}"))
    for l in judge.leftover(a.name):
        print(l)


if __name__ == "__main__":
    sys.exit(main())
