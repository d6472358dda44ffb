#!/usr/bin/env python3
"""What the project's files say, held to the files they describe (stage `notes`):

  notes wording   no tracked file says a person did what was done here: none holds WORDS (the
                  schematics and netlists are written from the circuit, not extracted from a layout:
                  that is what such a sentence must say)
  notes sizing    the Sizing table of cells/mux/DESIGN.md (per cell the N and P widths) equals the
                  widths of cells/mux/<cell>.spice, every cell of the family listed once

Planted copies, each judged by the same code: a file with one of the words (d_notes wording), a
table with one width off by 0.01 um (d_notes sizing), a table missing a cell (d_notes sizing_cell);
the files as committed pass (the real gates).

Usage: notes_check.py [--root DIR]
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORDS = re.compile(r"hand[- ]written|written by hand|by hand\b|hand[- ]made|hand[- ]drawn|hand schematic|hand netlist"
                   r"|hand[- ]instantiat|manually", re.I)
# this file names the words it looks for
SELF = "flow/notes_check.py"
DESIGN = "cells/mux/DESIGN.md"


def wording(files):
    """[(file, line number, text)] of every line holding one of WORDS."""
    out = []
    for f, text in files:
        for n, line in enumerate(text.splitlines(), 1):
            if WORDS.search(line):
                out.append((f, n, line.strip()[:100]))
    return out


def tracked(root):
    names = subprocess.run(["git", "-C", root, "ls-files"], capture_output=True, text=True).stdout.split()
    out = []
    for f in names:
        if f == SELF or f.startswith("lib/"):
            continue
        try:
            out.append((f, open(os.path.join(root, f)).read()))
        except (UnicodeDecodeError, OSError):
            continue
    return out


def table_widths(design_text):
    """{cell: (N W, P W)} of the Sizing table."""
    sec = design_text.split("## Sizing", 1)[-1].split("\n## ", 1)[0]
    out = {}
    for row in re.findall(r"^\|([^|\n]+)\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*$", sec, re.M):
        for cell in re.findall(r"cf__\w+", row[0]):
            if cell in out:
                out[cell] = None   # listed twice
            else:
                out[cell] = (float(row[1]), float(row[2]))
    return out


def schematic_widths(root):
    """{cell: (set of N W, set of P W)} of cells/mux/*.spice."""
    out = {}
    d = os.path.join(root, "cells", "mux")
    for f in sorted(os.listdir(d)):
        if not f.endswith(".spice"):
            continue
        text = open(os.path.join(d, f)).read()
        n = {float(w) for w in re.findall(r"sky130_fd_pr__nfet_01v8\s+w=([\d.]+)", text)}
        p = {float(w) for w in re.findall(r"sky130_fd_pr__pfet_01v8_hvt\s+w=([\d.]+)", text)}
        out[f[:-6]] = (n, p)
    return out


def sizing(table, schem):
    """Differences of the table from the schematics."""
    out = []
    for cell, (n, p) in sorted(schem.items()):
        if cell not in table:
            out.append(f"{cell} not in the table")
        elif table[cell] is None:
            out.append(f"{cell} listed twice")
        elif {table[cell][0]} != n or {table[cell][1]} != p:
            out.append(f"{cell}: the table says N {table[cell][0]:g}, P {table[cell][1]:g} um; the schematic N "
                       f"{', '.join(f'{w:g}' for w in sorted(n))}, P {', '.join(f'{w:g}' for w in sorted(p))} um")
    for cell in sorted(set(table) - set(schem)):
        out.append(f"{cell} in the table, no schematic")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default=ROOT)
    a = ap.parse_args()
    lines = []
    files = tracked(a.root)
    hits = wording(files)
    lines.append(f"PASS notes wording {len(files)} tracked files: none says a person did the work" if not hits else
                 f"FAIL notes wording {len(hits)} lines: " + "; ".join(f"{f}:{n} `{t}`" for f, n, t in hits[:5]))
    design = open(os.path.join(a.root, DESIGN)).read()
    schem = schematic_widths(a.root)
    diffs = sizing(table_widths(design), schem)
    lines.append(f"PASS notes sizing {DESIGN} Sizing table equals the {len(schem)} schematics' widths" if not diffs else
                 f"FAIL notes sizing {DESIGN} Sizing table: " + "; ".join(diffs))
    # planted copies
    hits = wording([("planted.md", "The netlists are written by hand from the circuit.")])
    lines.append(f"{'PASS' if hits else 'FAIL'} d_notes wording a file saying `written by hand` "
                 f"{'caught' if hits else 'NOT caught'}")
    first = sorted(schem)[0]
    table = table_widths(design)
    if table.get(first):
        bad = dict(table, **{first: (table[first][0], round(table[first][1] + 0.01, 2))})
        d = sizing(bad, schem)
        ok = any(x.startswith(first) for x in d)
        lines.append(f"{'PASS' if ok else 'FAIL'} d_notes sizing {first} P width 0.01 um off {'caught' if ok else 'NOT caught'}: "
                     + ("; ".join(d) or "no difference"))
        gone = {k: v for k, v in table.items() if k != first}
        d = sizing(gone, schem)
        ok = f"{first} not in the table" in d
        lines.append(f"{'PASS' if ok else 'FAIL'} d_notes sizing_cell {first} left out {'caught' if ok else 'NOT caught'}: "
                     + ("; ".join(d) or "no difference"))
    else:
        lines.append(f"FAIL d_notes sizing {first} not in the table to plant in")
        lines.append(f"FAIL d_notes sizing_cell {first} not in the table to plant in")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
