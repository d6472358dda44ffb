#!/usr/bin/env python3
"""Compare two Liberty files entry by entry: every table value, capacitance and leakage.

Usage: libdiff.py OLD.lib NEW.lib [--delay PCT] [--power PCT] [--worst N] [--name NAME]

Entries are keyed by cell, pin, the timing or power group's identity (related pin, timing type,
timing sense, when) and table name with its row and column, so an arc whose sense or edge changed
is a missing entry, not a small difference. Kinds and limits (relative to the old value):
  delay       cell_rise, cell_fall, rise/fall_constraint       --delay (default 1 %)
  transition  rise_transition, fall_transition                 --delay
  power       rise_power, fall_power                           --power (default 3 %)
  capacitance capacitance, rise/fall_capacitance, max_capacitance  --power
  leakage     cell_leakage_power, leakage_power values          --power
A value whose magnitude is below a thousandth of its table's largest is compared against that
thousandth (an energy near zero has no meaningful relative error); each kind's line also gives
its worst difference against the largest entry of the table it is in. Prints a line per kind
with its worst entry named, then `PASS NAME ...` or `FAIL NAME ...`; exits 1 on a FAIL.
"""
import argparse
import re
import sys

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z_][A-Za-z0-9_.!&|\[\]]*|-?[0-9.]+(?:[eE][-+]?[0-9]+)?|[(){}:;,]|\\\n|\S')
KINDS = {
    "cell_rise": "delay", "cell_fall": "delay", "rise_constraint": "delay", "fall_constraint": "delay",
    "rise_transition": "transition", "fall_transition": "transition",
    "rise_power": "power", "fall_power": "power",
    "capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
    "max_capacitance": "capacitance",
    "cell_leakage_power": "leakage", "leakage_power": "leakage",
}
IDENTITY = ("related_pin", "timing_type", "timing_sense", "when", "related_pg_pin")


def parse(text):
    """The Liberty text as nested groups: (name, args, attrs {name: value}, children)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = [t for t in TOKEN.findall(text) if t.strip()]
    pos = 0

    def group(name, args):
        nonlocal pos
        attrs, kids = {}, []
        while toks[pos] != "}":
            key = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                attrs[key] = " ".join(v.strip('"') for v in val)
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    kids.append(group(key, a))
                    pos += 1
                else:
                    if toks[pos] == ";":
                        pos += 1
                    attrs.setdefault(key, a)
            else:
                raise ValueError(f"unexpected token {toks[pos]!r} after {key!r}")
        return (name, args, attrs, kids)

    name = toks[pos]
    pos += 1
    assert toks[pos] == "("
    args = []
    pos += 1
    while toks[pos] != ")":
        args.append(toks[pos].strip('"'))
        pos += 1
    pos += 2  # ) {
    return group(name, args)


def numbers(vals):
    out = []
    for v in vals:
        out.append([float(x) for x in v.split(",") if x.strip()])
    return out


def entries(lib):
    """{key: (kind, value, table_max)} for every compared number of the library."""
    out = {}
    for cell in (k for k in lib[3] if k[0] == "cell"):
        cname = cell[1][0]
        for k in ("cell_leakage_power",):
            if k in cell[2]:
                v = float(cell[2][k])
                out[(cname, k)] = ("leakage", v, abs(v))
        for lp in (k for k in cell[3] if k[0] == "leakage_power"):
            v = float(lp[2]["value"])
            out[(cname, "leakage_power", lp[2].get("when", ""))] = ("leakage", v, abs(v))
        for pin in (k for k in cell[3] if k[0] == "pin"):
            pname = pin[1][0]
            for a in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                if a in pin[2]:
                    v = float(pin[2][a])
                    out[(cname, pname, a)] = ("capacitance", v, abs(v))
            for g in (k for k in pin[3] if k[0] in ("timing", "internal_power")):
                ident = tuple(f"{i}={g[2][i]}" for i in IDENTITY if i in g[2])
                for t in g[3]:
                    if t[0] not in KINDS or "values" not in t[2]:
                        continue
                    rows = numbers(t[2]["values"])
                    big = max((abs(x) for r in rows for x in r), default=0.0)
                    for i, r in enumerate(rows):
                        for j, x in enumerate(r):
                            out[(cname, pname, g[0]) + ident + (t[0], i, j)] = (KINDS[t[0]], x, big)
    return out


def name(key):
    return " ".join(str(k) for k in key)


DELAY_PCT = 1.0   # delay and transition entries (spec/limits.toml, [gate.libdiff_delay])
POWER_PCT = 3.0   # power, capacitance and leakage entries ([gate.libdiff_power])


def change(x, y, big):
    """The change of an entry from x to y, % of x (of a thousandth of its table's largest entry
    `big` where x is smaller)."""
    ref = max(abs(x), big * 1e-3)
    return abs(y - x) / ref * 100 if ref else (0.0 if y == x else float("inf"))


def within(change_pct, limit_pct):
    """An entry's change within its kind's limit (spec/limits.toml, [gate.libdiff_*])."""
    return change_pct <= limit_pct


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--delay", type=float, default=DELAY_PCT, help="limit for delay and transition entries, %%")
    ap.add_argument("--power", type=float, default=POWER_PCT, help="limit for power, capacitance, leakage, %%")
    ap.add_argument("--worst", type=int, default=1, help="entries named per kind")
    ap.add_argument("--name", default="libdiff")
    a = ap.parse_args()
    try:
        old, new = (entries(parse(open(p).read())) for p in (a.old, a.new))
    except (OSError, ValueError, IndexError, AssertionError) as e:
        print(f"FAIL {a.name} cannot read the Liberty files: {e}")
        return 1
    limit = {"delay": a.delay, "transition": a.delay, "power": a.power, "capacitance": a.power,
             "leakage": a.power}
    missing = sorted(set(old) - set(new))
    extra = sorted(set(new) - set(old))
    per = {}
    for k, (kind, x, big) in old.items():
        if k not in new:
            continue
        y = new[k][1]
        e = change(x, y, big)
        per.setdefault(kind, []).append((e, k, x, y, abs(y - x) / big * 100 if big else 0.0))
    bad = 0
    for kind in ("delay", "transition", "power", "capacitance", "leakage"):
        rows = sorted(per.get(kind, []), key=lambda r: -r[0])
        if not rows:
            continue
        over = sum(1 for r in rows if not within(r[0], limit[kind]))
        bad += over
        of_big = max(r[4] for r in rows)
        print(f"{kind}: {len(rows)} entries, {over} over {limit[kind]:g} %; worst against its table's "
              f"largest entry {of_big:.3f} %; worst:")
        for e, k, x, y, _ in rows[:a.worst]:
            print(f"  {e:.3f} %  {name(k)}: {x:g} -> {y:g}")
    for k in missing[:5]:
        print(f"missing in {a.new}: {name(k)}")
    for k in extra[:5]:
        print(f"not in {a.old}: {name(k)}")
    n = sum(len(v) for v in per.values())
    if bad or missing or extra:
        print(f"FAIL {a.name} {a.new} vs {a.old}: {bad} of {n} entries over their limit, "
              f"{len(missing)} missing, {len(extra)} added")
        return 1
    print(f"PASS {a.name} {a.new} vs {a.old}: all {n} entries within {a.delay:g} % (delay, transition) "
          f"and {a.power:g} % (power, capacitance, leakage)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
