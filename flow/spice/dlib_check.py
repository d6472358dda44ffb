#!/usr/bin/env python3
"""The double-height Liberty's I_IN->Q tables against the flip-flop bench.

The Liberty tables hold CLK-to-Q at 1, 10 and 40 fF; the bench (flow/spice/cmpffe.py, stage
cmpffe) measures it at 5 fF in its own decks. The table interpolated at 5 fF must be within
10 % of the bench, rise and fall: a wrong or shifted table fails.

Usage: dlib_check.py LIB BENCH_RESULTS CORNER OUT [--name N]
BENCH_RESULTS holds the extracted bench's line `PASS cmpffe_ext <corner> clk2q CLK-to-Q rise R
ps, fall F ps` (the schematic bench's `cmpffe_sch` lines are not the layout's numbers).
"""
import re
import sys

TOL = 0.10
AT_PF = 0.005
BENCH = "cmpffe_ext"


def table(text, cell, kind):
    body = text[text.index(f"cell ({cell})"):]
    m = re.search(kind + r"\s*\((\w+)\)\s*\{\s*values\s*\(\"([^\"]+)\"\)", body)
    t = re.search(r"lu_table_template\s*\(" + m.group(1) + r"\)\s*\{[^}]*index_1\s*\(\"([^\"]+)\"\)", text)
    xs = [float(v) for v in t.group(1).split(",")]
    ys = [float(v) for v in m.group(2).split(",")]
    return xs, ys


def interp(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    sys.exit(f"{x} outside the table index {xs}")


def main():
    lib, bench, corner, out = sys.argv[1:5]
    name = sys.argv[6] if len(sys.argv) > 6 and sys.argv[5] == "--name" else "dliberty"
    text = open(lib).read()
    key = corner.split("_")[0]
    m = re.search(rf"^\S+ {BENCH} {key} clk2q CLK-to-Q rise (\d+) ps, fall (\d+) ps", open(bench).read(), re.M)
    lines = []
    if not m:
        lines.append(f"FAIL {name} {corner} no CLK-to-Q line for {key} in {bench}")
    else:
        for kind, ps in (("cell_rise", m.group(1)), ("cell_fall", m.group(2))):
            try:
                xs, ys = table(text, "cf__cmpffe_1", kind)
                got = interp(xs, ys, AT_PF) * 1000
            except (ValueError, AttributeError):
                lines.append(f"FAIL {name} cf__cmpffe_1 {corner} no {kind} table")
                continue
            ok = abs(got - float(ps)) <= TOL * float(ps)
            lines.append(f"{'PASS' if ok else 'FAIL'} {name} cf__cmpffe_1 {corner} {kind} I_IN->Q at 5 fF: "
                         f"table {got:.0f} ps, bench {ps} ps (tolerance {TOL:.0%})")
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
