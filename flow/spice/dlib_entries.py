#!/usr/bin/env python3
"""The double-height Liberty's constraint, transition and capacitance entries of cf__cmpffe_1
against the flip-flop bench (stage dliberty; flow/spice/dlib_check.py holds the I_IN->Q delays,
D's hold against the design bench, leakage and energy).

- setup_rising and hold_rising, rise_constraint and fall_constraint, of D and of EN_B: each
  against the bench's bisection in the characteriser's own conditions (flow/spice/cmpffe.py
  lib_constraints: the push at 1.5 ns, 1 fF on Q, the same push-out and end-state criteria, the
  bench's own decks and a 4x finer step), within CONSTRAINT_PS: the two bisections' steps, 6.8 ps
  (the characteriser's, 3.5 ns / 2^9) and 1.7 ps (the bench's), so that only the grids part them.
  rise_constraint is the pin's own rising edge (Liberty and OpenSTA).
- Q's rise_transition and fall_transition of the I_IN arc at each load of the table against the
  bench's 20-80 % transitions at the same loads (cmpffe.py q_transition), within TRANSITION_TOL.
- the capacitance of D and of EN_B (the characteriser's: AC admittance at 100 MHz) against the
  bench's charge over a full edge (cmpffe.py pin_cap), within CAP_TOL: the two definitions part by
  up to 3.3 % on D and 10.6 % on EN_B at tt, ss and ff (the gate's charge over the whole swing
  against its small-signal capacitance at the operating point); a factor of 2 either way is far out.

Usage: dlib_entries.py check LIB BENCH_RESULTS CORNER [--name N]     one verdict an entry
       dlib_entries.py damage LIB OUT WHAT                           a damaged copy (WHAT below)
       dlib_entries.py case DIR BENCH_RESULTS --lib-dir DIR          an independent case's copies
WHAT: `<pins> <group> <entries> x<factor>` (e.g. `D,EN_B setup_rising rise,fall x2`), or
`<pins> <group> swap` (its rise and fall exchanged); group setup_rising, hold_rising, transition
(Q's, entries rise,fall) or capacitance (entries: -).
"""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dlib_check  # noqa: E402

CELL = "cf__cmpffe_1"
BENCH = "cmpffe_ext"
CONSTRAINT_PS = 8.5     # |Liberty - bench| of a setup or hold entry (spec/limits.toml, [gate.dlib_constraint])
TRANSITION_TOL = 0.05   # Q's transitions, a share of the bench's ([gate.dlib_transition])
CAP_TOL = 0.15          # a pin's capacitance, a share of the bench's charge figure ([gate.dlib_cap])
PINS = ("D", "EN_B")
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


def constraint_ok(lib_ps, bench_ps):
    return abs(lib_ps - bench_ps) <= CONSTRAINT_PS


def share_ok(lib, bench, tol):
    return abs(lib - bench) <= tol * abs(bench)


def pin_group(text, pin):
    cell = dlib_check.group(text, f"cell ({CELL})")
    g = cell and dlib_check.group(text, f"pin ({pin})", cell[0])
    return g if g and g[1] <= cell[1] else None


def timing(text, pin, kind):
    """(start, end) of the pin's timing group of timing_type <kind>_rising, or None."""
    return next(((a, b) for a, b, t in dlib_check.d_timings(text, pin) if t == f"{kind}_rising"), None)


VALUE = r"_constraint\s*\(\w+\)\s*\{\s*values\s*\(\"\s*([-+0-9.eE]+)\s*\"\)"


def lib_constraints(text):
    """{(pin, kind, edge): ps} of the Liberty (missing entries left out)."""
    out = {}
    for pin in PINS:
        for kind in KINDS:
            t = timing(text, pin, kind)
            for edge in EDGES if t else ():
                m = re.search(edge + VALUE, text[t[0]:t[1]])
                if m:
                    out[(pin, kind, edge)] = float(m.group(1)) * 1000
    return out


def lib_capacitance(text, pin):
    g = pin_group(text, pin)
    m = g and re.search(r"^\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;", text[g[0]:g[1]], re.M)
    return float(m.group(1)) * 1e3 if m else None   # fF


def bench_values(results, key):
    """The bench's lines at corner `key`: ({(pin, kind, edge): ps}, {'rise'|'fall': [ns per load]},
    [loads fF], {pin: fF}); empty where a line is missing."""
    cons, trans, loads, caps = {}, {}, [], {}
    m = re.search(rf"^\S+ {BENCH} {key} lib_constraints .*?: (.*)$", results, re.M)
    for pin, kind, r, f in re.findall(r"(D|EN_B) (setup|hold) rise (-?[\d.]+) ps, fall (-?[\d.]+) ps", m.group(1) if m else ""):
        cons[(pin, kind, "rise")], cons[(pin, kind, "fall")] = float(r), float(f)
    m = re.search(rf"^\S+ {BENCH} {key} q_transition Q transition rise (\S+) ns, fall (\S+) ns at (\S+) fF", results, re.M)
    if m:
        trans = {"rise": [float(x) for x in m.group(1).split("/")], "fall": [float(x) for x in m.group(2).split("/")]}
        loads = [float(x) for x in m.group(3).split("/")]
    m = re.search(rf"^\S+ {BENCH} {key} pin_cap by charge: D (\S+) fF, EN_B (\S+) fF", results, re.M)
    if m:
        caps = {"D": float(m.group(1)), "EN_B": float(m.group(2))}
    return cons, trans, loads, caps


def check(text, results, corner, name):
    """One verdict line per entry: `PASS|FAIL <name> cf__cmpffe_1 <corner> <what> ...`."""
    key = corner.split("_")[0]
    cons, trans, loads, caps = bench_values(results, key)
    lines = []
    lib = lib_constraints(text)
    for pin in PINS:
        for kind in KINDS:
            for edge in EDGES:
                what = f"{CELL} {corner} {pin} {kind} {edge}_constraint"
                got, ref = lib.get((pin, kind, edge)), cons.get((pin, kind, edge))
                if got is None or ref is None:
                    lines.append(f"FAIL {name} {what}: {'no Liberty entry' if got is None else 'no bench value'}")
                    continue
                ok = constraint_ok(got, ref)
                lines.append(f"{'PASS' if ok else 'FAIL'} {name} {what}: table {got:.1f} ps, bench {ref:.1f} ps "
                             f"(within {CONSTRAINT_PS:g} ps: {'yes' if ok else 'no'})")
    for edge in EDGES:
        what = f"{CELL} {corner} Q {edge}_transition"
        try:
            xs, ys = dlib_check.table(text, CELL, f"{edge}_transition")
        except (ValueError, AttributeError):
            lines.append(f"FAIL {name} {what}: no table")
            continue
        ref = trans.get(edge, [])
        if [round(x * 1000, 6) for x in xs] != [round(x, 6) for x in loads] or len(ref) != len(ys):
            lines.append(f"FAIL {name} {what}: the table's loads {xs} pF are not the bench's {loads} fF")
            continue
        bad = [f"{x * 1000:g} fF table {y:.4f} ns, bench {r:.4f}" for x, y, r in zip(xs, ys, ref) if not share_ok(y, r, TRANSITION_TOL)]
        each = ", ".join(f"{x * 1000:g} fF {y:.4f}/{r:.4f}" for x, y, r in zip(xs, ys, ref))
        lines.append(f"{'FAIL' if bad else 'PASS'} {name} {what}: " + ("; ".join(bad) if bad else f"table/bench ns {each}")
                     + f" (within {TRANSITION_TOL:.0%})")
    for pin in PINS:
        what = f"{CELL} {corner} {pin} capacitance"
        got, ref = lib_capacitance(text, pin), caps.get(pin)
        if got is None or ref is None:
            lines.append(f"FAIL {name} {what}: {'no Liberty entry' if got is None else 'no bench value'}")
            continue
        ok = share_ok(got, ref, CAP_TOL)
        lines.append(f"{'PASS' if ok else 'FAIL'} {name} {what}: Liberty {got:.3f} fF (AC), bench {ref:.3f} fF (charge) "
                     f"(within {CAP_TOL:.0%}: {'yes' if ok else 'no'})")
    return lines


def _scale(s, factor):
    return f"{float(s) * factor:.6g}"


def damage(text, what):
    """A copy of the Liberty damaged as `what` says (see the module's usage)."""
    f = what.split()
    pins, grp = f[0].split(","), f[1]
    if grp == "capacitance":
        factor = float(f[-1].lstrip("x"))
        for pin in pins:
            g = pin_group(text, pin)
            body = re.sub(r"(^\s*capacitance\s*:\s*)([-+0-9.eE]+)", lambda m: m.group(1) + _scale(m.group(2), factor),
                          text[g[0]:g[1]], count=1, flags=re.M)
            text = text[:g[0]] + body + text[g[1]:]
        return text
    if grp == "transition":
        factor = float(f[-1].lstrip("x"))
        for edge in f[2].split(","):
            m = re.search(rf"({edge}_transition\s*\(\w+\)\s*\{{\s*values\s*\(\")([^\"]+)", text[text.index(f"cell ({CELL})"):])
            at = text.index(f"cell ({CELL})") + m.start(2)
            vals = ", ".join(_scale(v, factor) for v in m.group(2).split(","))
            text = text[:at] + vals + text[at + len(m.group(2)):]
        return text
    kind = grp.replace("_rising", "")
    for pin in pins:
        t = timing(text, pin, kind)
        body = text[t[0]:t[1]]
        ms = {e: re.search(e + VALUE, body) for e in EDGES}
        if f[2] == "swap":
            new = {e: ms["fall" if e == "rise" else "rise"].group(1) for e in EDGES}
        else:
            factor = float(f[3].lstrip("x"))
            new = {e: (_scale(ms[e].group(1), factor) if e in f[2].split(",") else ms[e].group(1)) for e in EDGES}
        for e in sorted(EDGES, key=lambda e: -ms[e].start(1)):
            body = body[:ms[e].start(1)] + new[e] + body[ms[e].end(1):]
        text = text[:t[0]] + body + text[t[1]:]
    return text


# The check's own damaged copies, each must fail naming its entries (and only those); a control.
PLANTS = [
    ("setup_x2", "D,EN_B setup_rising rise,fall x2", ["D setup", "EN_B setup"]),
    ("en_hold_rise_half", "EN_B hold_rising rise x0.5", ["EN_B hold rise_constraint"]),
    ("en_setup_swap", "EN_B setup_rising swap", ["EN_B setup"]),
    ("d_hold_fall_x2", "D hold_rising fall x2", ["D hold fall_constraint"]),
    ("q_transition_x2", "Q transition rise,fall x2", ["Q rise_transition", "Q fall_transition"]),
    ("q_fall_transition_half", "Q transition fall x0.5", ["Q fall_transition"]),
    ("d_cap_x2", "D capacitance - x2", ["D capacitance"]),
    ("en_cap_half", "EN_B capacitance - x0.5", ["EN_B capacitance"]),
]


def caught(lines, names):
    """Every entry named fails, and no other."""
    bad = [l for l in lines if l.startswith("FAIL ")]
    hit = all(any(f" {n}" in l for l in bad) for n in names)
    other = [l for l in bad if not any(f" {n}" in l for n in names)]
    return hit and not other, bad, other


def main():
    a = sys.argv[1:]
    if a[:1] == ["damage"]:
        open(a[2], "w").write(damage(open(a[1]).read(), a[3]))
        return 0
    if a[:1] == ["case"]:
        return case(a[1], open(a[2]).read(), a[a.index("--lib-dir") + 1])
    lib, results, corner = a[1:4]
    name = a[a.index("--name") + 1] if "--name" in a else "dliberty"
    text, res = open(lib).read(), open(results).read()
    lines = check(text, res, corner, name)
    for tag, what, names in PLANTS:
        got = check(damage(text, what), res, corner, "x")
        ok, bad, other = caught(got, names)
        said = "; ".join(l.split(" ", 3)[3][:80] for l in (bad if ok else other or bad)) or "nothing failed"
        lines.append(f"{'PASS' if ok else 'FAIL'} d_{name}_entry {corner} {tag} ({what}) "
                     f"{'caught, that entry alone' if ok else 'NOT caught as it must be'}: {said}")
    print("\n".join(lines))
    return 0


# The case's words for a damaged copy -> damage() words, by the entry it names.
CASE_WORDS = [
    (r"every setup_rising rise_constraint and fall_constraint \(D and EN_B\) multiplied by ([\d.]+)",
     lambda m: [("D,EN_B setup_rising rise,fall x" + m.group(1), ["D setup", "EN_B setup"])]),
    (r"(D|EN_B) (setup|hold)_rising (rise|fall)_constraint multiplied by ([\d.]+)",
     lambda m: [(f"{m.group(1)} {m.group(2)}_rising {m.group(3)} x{m.group(4)}", [f"{m.group(1)} {m.group(2)} {m.group(3)}_constraint"])]),
    (r"(D|EN_B) (setup|hold)_rising rise_constraint and fall_constraint exchanged",
     lambda m: [(f"{m.group(1)} {m.group(2)}_rising swap", [f"{m.group(1)} {m.group(2)}"])]),
    (r"Q rise_transition and fall_transition .*multiplied by ([\d.]+)",
     lambda m: [(f"Q transition rise,fall x{m.group(1)}", ["Q rise_transition", "Q fall_transition"])]),
]


def case_copies(what):
    """[(damage words, entries that must fail)] of a case's description."""
    caps = re.findall(r"pin (D|EN_B) capacitance multiplied by ([\d.]+)", what)
    if caps:
        return [(f"{p} capacitance - x{f}", [f"{p} capacitance"]) for p, f in caps]
    for pattern, make in CASE_WORDS:
        m = re.search(pattern, what)
        if m:
            return make(m)
    return []


def case(folder, results, lib_dir):
    name = os.path.basename(os.path.normpath(folder))
    with open(os.path.join(folder, "case.toml"), "rb") as f:
        c = tomllib.load(f)
    lines = []
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        text = open(os.path.join(lib_dir, f"crossfinger_sky130_double__{corner}.lib")).read()
        base = check(text, results, corner, "x")
        bad = [l for l in base if l.startswith("FAIL ")]
        lines.append(f"{'PASS' if not bad else 'FAIL'} case {name} control {corner} the committed Liberty: "
                     + ("; ".join(l.split(" ", 3)[3][:90] for l in bad) if bad else f"{len(base)} entries within their tolerances"))
        for k, d in enumerate(c.get("damaged", [])):
            copies = case_copies(d["what"])
            if not copies:
                lines.append(f"FAIL case {name} damaged {k + 1} {corner} `{d['what']}` says nothing this script makes")
                continue
            for words, names in copies:
                ok, got, other = caught(check(damage(text, words), results, corner, "x"), names)
                lines.append(f"{'PASS' if ok else 'FAIL'} case {name} damaged {k + 1} {corner} {words}: "
                             f"{'caught naming ' + ', '.join(names) if ok else 'NOT caught as it must be'}"
                             + (f" ({'; '.join(l.split(' ', 3)[3][:70] for l in (other or got))})" if not ok else ""))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
