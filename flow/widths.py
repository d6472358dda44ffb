#!/usr/bin/env python3
"""Least area: every cell of ours no wider (in 0.46 um sites) than its kit counterpart.

A cell that is wider must be named in the exceptions file with the section of its design note
that measures why (`cf__mux4_2 cells/mux/DESIGN.md:MUX4`: the file must have that heading); an exception whose cell is no longer
wider fails too, so the list cannot go stale. Kit widths from the kit's LEF (SIZE), ours from
`crossfinger cells` (widths.txt).
Usage: widths.py --widths FILE --kit-lef LEF --exceptions FILE --name NAME > results
"""
import argparse
import re
import sys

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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--widths", required=True)
    ap.add_argument("--kit-lef", required=True)
    ap.add_argument("--exceptions", required=True)
    ap.add_argument("--name", default="widths")
    a = ap.parse_args()
    kit = kit_sites(a.kit_lef)
    allowed = {}
    for line in open(a.exceptions):
        line = line.split("#")[0].split()
        if line:
            allowed[line[0]] = line[1] if len(line) > 1 else ""
    for cell, why in list(allowed.items()):
        path, _, heading = why.partition(":")
        try:
            heads = [l.lstrip("#").strip() for l in open(path) if l.startswith("#")]
        except OSError:
            heads = []
        if not heading or heading not in heads:
            print(f"FAIL {a.name} {cell}: exception `{why}` names no heading of a design note")
            del allowed[cell]
    seen = set()
    for line in open(a.widths):
        if not line.strip():
            continue
        cell, um = line.split()[:2]
        ours = round(float(um) * 1000) // SITE_NM
        k = kit.get(cell.replace("cf__", "sky130_fd_sc_hd__"))
        if k is None:
            print(f"FAIL {a.name} {cell}: no kit counterpart in {a.kit_lef}")
            continue
        seen.add(cell)
        if ours <= k and cell in allowed:
            print(f"FAIL {a.name} {cell}: {ours} sites, kit {k}: listed as wider in {a.exceptions}, it is not (remove it)")
        elif ours <= k:
            print(f"PASS {a.name} {cell} {ours} sites <= kit {k}")
        elif cell in allowed:
            print(f"PASS {a.name} {cell} {ours} sites > kit {k}, measured in {allowed[cell]}")
        else:
            print(f"FAIL {a.name} {cell} {ours} sites > kit {k} and not in {a.exceptions}")
    for cell in sorted(set(allowed) - seen):
        print(f"FAIL {a.name} {cell}: listed in {a.exceptions} but not built")


if __name__ == "__main__":
    sys.exit(main())
