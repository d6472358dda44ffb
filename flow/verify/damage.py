#!/usr/bin/env python3
"""Damaged copies of the check's Liberty for the verifier (flow/verify/README.md), each judged by
flow/verify/verify_lib.py on the one cell it damages (the simulations re-used from the run on the
undamaged Liberty through --cache: the decks are byte for byte the same, only values changed).

From the verifier's detail file of the undamaged run (its measured values at the seeded points)
each copy scales one entry so that its worst compared point lands just past the tolerance
(d_libverify <type>_up / _down: must be caught) or just inside it (c_libverify <type>_up / _down:
must pass), for every entry type of TOL (leakage: cf__mux2_1's state of most leakage; power:
cf__mux2_1 A0->X rise_power); "just" is JUST of the margin (rel * |sim| + abs; for power rel of the
edge's supply energy, |sim + C V^2 / 2|). And:
  d_libverify sense  cf__mux2_1's first positive_unate arc written negative_unate
  d_libverify swap   cell_rise and cell_fall exchanged on the first combinational arc whose two
                     edges differ by more than the tolerance at every compared point
  d_libverify power_swap   rise_power and fall_power exchanged on cf__mux2_1 A0->X
  (max_capacitance among the types: cf__mux2_1's X just past / inside 5 % of the simulated load
  at which its worst transition reaches max_transition, on each side)
  d_libverify best   the cell_fall of the combinational arc with the widest spread of states
                     scaled down to its best sensitising state (the largest best / worst ratio
                     over its compared points)

Usage: damage.py --lib LIB --detail DETAIL.json --corner C --netlists DIR --work DIR --out RESULTS
"""
import argparse
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import verify_lib  # noqa: E402

JUST = 0.1
CELL = "cf__mux2_1"
# the entry damaged per type: (cell, arc prefix, table)
ENTRIES = {
    "cell_rise": (CELL, "A0->X combinational", "cell_rise"),
    "cell_fall": (CELL, "A1->X combinational", "cell_fall"),
    "rise_transition": (CELL, "S->X combinational", "rise_transition"),
    "fall_transition": (CELL, "A0->X combinational", "fall_transition"),
    "enable": ("cf__einvp_1", "TE->Z three_state_enable", "cell_rise"),
    "disable": ("cf__einvp_1", "TE->Z three_state_disable", "cell_fall"),
    "capacitance": (CELL, "S rise_capacitance", None),
    "leakage": (CELL, "leakage when ", None),       # the state with the most leakage
    "power": (CELL, "A0->X combinational", "rise_power"),
    "max_capacitance": (CELL, "X", None),
}


def span(text, start):
    """(open, close) indices of the {...} block opening at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return i, j
    raise ValueError("unbalanced braces")


def cell_span(text, cell):
    m = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text)
    return span(text, m.start())


def timing_spans(text, cell, rel, ttype):
    a, b = cell_span(text, cell)
    out = []
    for m in re.finditer(r"\btiming\s*\(\s*\)", text[a:b]):
        s, e = span(text, a + m.start())
        body = text[s:e]
        if re.search(r"related_pin\s*:\s*\"?" + re.escape(rel) + r"\"?\s*;", body) and \
                (re.search(r"timing_type\s*:\s*\"?(\w+)", body).group(1) == ttype):
            out.append((s, e))
    return out


def table_values_span(text, s, e, table):
    m = re.search(r"\b" + table + r"\s*\([^)]*\)\s*\{", text[s:e])
    ts, te = span(text, s + m.start())
    v = re.search(r"values\s*\((.*?)\)\s*;", text[ts:te], re.S)
    return ts + v.start(1), ts + v.end(1)


def scale_values(vals, f):
    return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * f:.6g}", vals)


def arc_parts(arc):
    rel = arc.split("->")[0]
    ttype = arc.split()[1]
    return rel, ttype


def power_spans(text, cell, rel):
    a, b = cell_span(text, cell)
    out = []
    for m in re.finditer(r"\binternal_power\s*\(\s*\)", text[a:b]):
        s, e = span(text, a + m.start())
        if re.search(r"related_pin\s*:\s*\"?" + re.escape(rel) + r"\"?\s*;", text[s:e]):
            out.append((s, e))
    return out


def scale_table(text, cell, arc, table, f):
    """The table scaled by f (a power table: f added to every entry)."""
    rel, ttype = arc_parts(arc)
    power = table.endswith("_power")
    (s, e), = power_spans(text, cell, rel) if power else timing_spans(text, cell, rel, ttype)
    vs, ve = table_values_span(text, s, e, table)
    return text[:vs] + (shift_values if power else scale_values)(text[vs:ve], f) + text[ve:]


def scale_attr(text, cell, pin_or_when, attr, f):
    a, b = cell_span(text, cell)
    body = text[a:b]
    if attr == "leakage":
        m = re.search(r"when\s*:\s*\"" + re.escape(pin_or_when) + r"\"\s*;\s*value\s*:\s*([-\d.eE+]+)", body)
    else:
        pm = re.search(r"\bpin\s*\(\s*\"?" + re.escape(pin_or_when) + r"\"?\s*\)", body)
        ps, pe = span(body, pm.start())
        m = re.search(r"\b" + attr + r"\s*:\s*([-\d.eE+]+)", body[ps:pe])
        m = re.search(re.escape(m.group(0)), body[ps:])
        off = ps
        return text[:a + off + m.start()] + re.sub(r"[-\d.eE+]+$", f"{float(m.group(0).split(':')[1]) * f:.6g}", m.group(0)) \
            + text[a + off + m.end():]
    return text[:a + m.start(1)] + f"{float(m.group(1)) * f:.6g}" + text[a + m.end(1):]


def factors(points, typ, shift=False):
    """Scale factors (shift: amounts added) putting the worst compared point just past / just
    inside each bound; points (lib, sim, offset), the offset of verify_lib.judge (power: C V^2 / 2
    of the load). Power entries change sign across a table, so a power table is shifted, not
    scaled."""
    rel, ab = verify_lib.TOL[typ]
    out = {}
    for side in ("up", "down"):
        for name, k in (("past", 1 + JUST), ("inside", 1 - JUST)):
            fs = []
            for lib, sim, offset in points:
                m = rel * abs(sim + offset) + ab
                to = sim + m * k if side == "up" else sim - m * k
                fs.append(to - lib if shift else to / lib)
            out[(side, name)] = min(fs) if side == "up" else max(fs)
    return out


def shift_values(vals, d):
    return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) + d:.6g}", vals)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--detail", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    os.makedirs(a.work, exist_ok=True)
    text = open(a.lib).read()
    det = json.load(open(a.detail))
    checks = det["checks"]
    copies = []  # (id, cell, group, text, must be caught, what, (arc prefix, table) judged)
    for typ, (cell, arc, table) in ENTRIES.items():
        mine = [x for x in checks if x["cell"] == cell and x.get("type") == typ
                and x.get("arc", "").startswith(arc) and (table is None or x.get("table") == table)]
        if typ == "leakage" and mine:
            arc = max(mine, key=lambda x: x["sim"])["arc"]
            mine = [x for x in mine if x["arc"] == arc]
        vdd = verify_lib.CORNERS[a.corner][2]
        pts = [(x["lib"], x["sim"], x["load"] * vdd * vdd / 2 if typ == "power" else 0.0) for x in mine]
        if not pts:
            copies.append((f"d_libverify {typ}", cell, verify_lib.GROUP[typ], None, True, f"no compared {arc} {table or ''} in the detail", None))
            continue
        for (side, name), f in factors(pts, typ, shift=typ == "power").items():
            if typ == "capacitance":
                new = scale_attr(text, cell, arc.split()[0], arc.split()[1], f)
            elif typ == "max_capacitance":
                new = scale_attr(text, cell, arc, "max_capacitance", f)
            elif typ == "leakage":
                new = scale_attr(text, cell, arc[len("leakage when "):], "leakage", f)
            else:
                new = scale_table(text, cell, arc, table, f)
            bound = "upper" if side == "up" else "lower"
            how = f"{f:+.6f} pJ" if typ == "power" else f"x{f:.4f}"
            what = f"{cell} {arc} {table or ''} {how} ({name} the {bound} bound by {JUST:.0%} of the margin)"
            ident = f"{'d' if name == 'past' else 'c'}_libverify {typ}_{side}"
            copies.append((ident, cell, verify_lib.GROUP[typ], new, name == "past", what, (arc, table)))
    # a flipped timing_sense
    (s, e), = timing_spans(text, CELL, "A0", "combinational")
    body = text[s:e].replace("positive_unate", "negative_unate")
    copies.append(("d_libverify sense", CELL, "sense", text[:s] + body + text[e:], True,
                   f"{CELL} A0->X timing_sense positive_unate written negative_unate", ("A0->X", None)))
    # swapped rise / fall tables where they differ by more than the tolerance
    cand = {}
    for x in checks:
        if x.get("type") in ("cell_rise", "cell_fall") and "combinational" in x.get("arc", ""):
            cand.setdefault((x["cell"], x["arc"]), {}).setdefault(x["point"], {})[x["type"]] = (x["lib"], x["sim"])
    pick = None
    for (cell, arc), pts in sorted(cand.items()):
        ok = all(len(v) == 2 and not verify_lib.judge(v["cell_fall"][0], v["cell_rise"][1], "cell_rise")[0]
                 and not verify_lib.judge(v["cell_rise"][0], v["cell_fall"][1], "cell_fall")[0] for v in pts.values())
        if ok:
            pick = (cell, arc)
            break
    if pick:
        cell, arc = pick
        rel, ttype = arc_parts(arc)
        (s, e), = timing_spans(text, cell, rel, ttype)
        rs, re_ = table_values_span(text, s, e, "cell_rise")
        fs, fe = table_values_span(text, s, e, "cell_fall")
        rv, fv = text[rs:re_], text[fs:fe]
        new = text[:rs] + fv + text[re_:fs] + rv + text[fe:]
        copies.append(("d_libverify swap", cell, "delay", new, True, f"{cell} {arc} cell_rise and cell_fall exchanged", (arc, None)))
    else:
        copies.append(("d_libverify swap", CELL, "delay", None, True, "no arc whose edges differ by more than the tolerance", None))
    # rise_power and fall_power exchanged (the other edge's energy) on cf__mux2_1 A0->X
    (s, e), = power_spans(text, CELL, "A0")
    rs, re_ = table_values_span(text, s, e, "rise_power")
    fs, fe = table_values_span(text, s, e, "fall_power")
    new = text[:rs] + text[fs:fe] + text[re_:fs] + text[rs:re_] + text[fe:]
    copies.append(("d_libverify power_swap", CELL, "power", new, True,
                   f"{CELL} A0->X rise_power and fall_power exchanged", ("A0->X", None)))
    # the best state in place of the worst
    spread = {}
    for x in checks:
        if x.get("type") == "cell_fall" and x.get("states", 1) > 1:
            spread.setdefault((x["cell"], x["arc"]), []).append(x["best"] / x["sim"])
    (cell, arc), rs = min(((k, v) for k, v in spread.items() if k[0] == CELL), key=lambda kv: max(kv[1]))
    f = max(rs)
    copies.append(("d_libverify best", cell, "delay", scale_table(text, cell, arc, "cell_fall", f), True,
                   f"{cell} {arc} cell_fall x{f:.4f} (its best sensitising state / the worst, the largest over its points)", (arc, "cell_fall")))
    lines = []
    for ident, cell, group, new, caught, what, match in copies:
        if new is None:
            lines.append(f"FAIL {ident} damaged copy not made: {what}")
            continue
        tag = ident.replace(" ", "_")
        lib = os.path.join(a.work, f"{tag}.lib")
        open(lib, "w").write(new)
        res, det2 = os.path.join(a.work, f"{tag}.txt"), os.path.join(a.work, f"{tag}.json")
        subprocess.run([sys.executable, os.path.join(HERE, "verify_lib.py"), "--lib", lib, "--corner", a.corner,
                        "--netlists", a.netlists, "--work", os.path.join(a.work, tag), "--out", res, "--cells", cell,
                        "--cache", a.detail, "--name", tag, "--detail", det2], capture_output=True, text=True)
        got = [ln for ln in open(res).read().splitlines() if ln.split()[1:2] == [tag] and ln.split()[4:5] == [group]] \
            if os.path.exists(res) else []
        mine = [x for x in json.load(open(det2))["checks"] if x["group"] == group and x.get("arc", "").startswith(match[0])
                and (match[1] is None or x.get("table") == match[1])] if os.path.exists(det2) else []
        verdict = got[0].split()[0] if got else "NONE"
        if not mine:
            lines.append(f"FAIL {ident} {what}: the verifier compared no such entry ({verdict} {group})")
            continue
        bad = [x for x in mine if not x["ok"]]
        shown = (bad or mine)[0]["text"]
        if caught:
            ok = verdict == "FAIL" and bool(bad)
            lines.append(f"{'PASS' if ok else 'FAIL'} {ident} {what}: {'caught' if ok else 'NOT caught'} ({verdict} {group}; {shown})")
        else:
            ok = not bad
            lines.append(f"{'PASS' if ok else 'FAIL'} {ident} {what}: {'passes' if ok else 'does NOT pass'} ({shown})")
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
