#!/usr/bin/env python3
"""An independent case of the CMPFFE push threshold: its storage states and numbers re-measured,
and the check's own judgement of the threshold read back against them.

A case folder holds `case.toml`: the cell, the push (width_ns, edge_ns), load_fF, EN_B, and one
[[state]] per storage state the push meets, named `Q<q>_D<d>` (Q before the push, D), with the
threshold it found per corner (`threshold_uA = { tt = .., ss = .., ff = .. }`) by its criterion:
the push fires when clk_p rises above 90 % of VDD within 3 ns of the bench's start (the push at
1 ns; the deck's `.nodeset` sets the state), and an
optional relative `tolerance` (else the largest any state gives).

Gates (`case <folder name> ...`):
  reproduce <corner> <state>   the case's criterion re-run on the check's extraction gives the
                               case's number within its tolerance; the detail gives clk_p's peak
                               over the pushes that write, which the criterion is set against
  judged <corner>              the check's verdict on the threshold (stage cmpffe, its results
                               file) names every state of the case with its own threshold and
                               judges the larger; the verdict itself is the check's
  d_case/c_case ...            those gates held to their limits on the measured values: the case's
                               number moved just past (must fail) and just inside (must pass) its
                               tolerance; the check's verdict with a state raised over the judged
                               value, or left out, must fail
The criterion the check uses is flow/spice/cmpffe.py's (THR_LEVEL, written D): a push fires when
clk_p crosses 50 % of VDD and Q is written; cells/cmpffe/DESIGN.md, "Stated requirements", says why
a level on clk_p's own peak measures nothing.

Usage: threshold_case.py --case DIR --netlists cells/cmpffe --ff-netlist X.cap.spice
                         --bias-netlist Y.cap.spice --check RESULTS --out FILE [--work DIR]
"""
import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmpffe  # noqa: E402
import jobslots  # noqa: E402 (flow/, on the path through cmpffe)

CASE_LEVEL = 0.9   # the case's criterion: clk_p above this fraction of VDD
CASE_TRAN_NS = 3.0  # the deck the case names ran 3 ns: the push at 1 ns, clk_p's peak read up to 3 ns
STATE = re.compile(r"^Q([01])_D([01])$")


class CaseError(Exception):
    pass


def read_case(folder):
    """(name, states) of the case: states as [(name, bench state, {corner: uA}, tolerance)];
    CaseError names the file and the field it cannot take."""
    path = os.path.join(folder, "case.toml")
    if not os.path.isfile(path):
        raise CaseError(f"no case at {path}")
    with open(path, "rb") as f:
        case = tomllib.load(f)
    where = lambda field: f"{path}: {field}"
    if case.get("cell") != cmpffe.FF:
        raise CaseError(where(f"cell {case.get('cell')!r}, the bench measures {cmpffe.FF}"))
    push = case.get("push", {})
    if push.get("width_ns") != cmpffe.PUSH_NS or push.get("edge_ns") != cmpffe.EDGE_NS:
        raise CaseError(where(f"push {push}, the bench's is width_ns {cmpffe.PUSH_NS}, edge_ns {cmpffe.EDGE_NS}"))
    if round(case.get("load_fF", -1), 6) != round(cmpffe.LOAD_F * 1e15, 6) or case.get("EN_B") != 0:
        raise CaseError(where(f"load_fF {case.get('load_fF')} / EN_B {case.get('EN_B')}, the bench's is "
                              f"{cmpffe.LOAD_F * 1e15:g} fF with EN_B = 0"))
    tols = [s["tolerance"] for s in case.get("state", []) if "tolerance" in s]
    states = []
    for s in case.get("state", []):
        m = STATE.match(s.get("name", ""))
        if not m or m.group(1) == m.group(2):
            raise CaseError(where(f"state {s.get('name')!r} is not Q<q>_D<d> with D the other value (a push that writes)"))
        q, d = int(m.group(1)), int(m.group(2))
        bench = next(k for k, (_, q0, dv) in cmpffe.THR_STATES.items() if (q0, dv) == (q, d))
        thr = s.get("threshold_uA", {})
        if not thr or any(c not in cmpffe.funcsim.CORNERS for c in thr):
            raise CaseError(where(f"state {s['name']}: threshold_uA {thr} (corners {', '.join(cmpffe.funcsim.CORNERS)})"))
        if not tols and "tolerance" not in s:
            raise CaseError(where("no tolerance in any state"))
        states.append((s["name"], bench, thr, s.get("tolerance", max(tols))))
    if not states:
        raise CaseError(where("no [[state]]"))
    return os.path.basename(os.path.normpath(folder)), states


def check_verdicts(path, name="cmpffe_ext"):
    """{corner: (verdict line, judged uA, {bench state: uA})} from the cmpffe stage's results."""
    out = {}
    words = {k: re.escape(w) for k, (w, _, _) in cmpffe.THR_STATES.items()}
    for line in open(path):
        m = re.match(rf"^(PASS|FAIL) {name} (\w+) threshold push threshold (\S+) uA", line)
        if not m:
            continue
        per = {}
        for k, w in words.items():
            v = re.search(w + r" (\S+) uA", line)
            if v:
                per[k] = float(v.group(1))
        out[m.group(2)] = (line.strip(), float(m.group(3)), per)
    return out


def measure(corner, netdir, work, states, check):
    """Per state of the case at `corner`: (threshold by the case's criterion uA, [clk_p peaks /
    VDD at the pushes from the check's threshold to twice the nominal])."""
    lib, temp, vdd, h = cmpffe.header(corner, netdir)
    res = {}
    for name, bench, _, _ in states:
        deck = cmpffe.threshold_deck(h, vdd, bench, level=CASE_LEVEL, written=False, init=".nodeset", tran_ns=CASE_TRAN_NS)
        thr = cmpffe.bisected(cmpffe.run(deck, work, f"case_{bench}_{corner}"), "threshold") * 1e6
        start = check.get(corner, (None, None, {}))[2].get(bench, cmpffe.NOMINAL_UA / 2)
        amps = [start * 1.05, (start + cmpffe.NOMINAL_UA) / 2, cmpffe.NOMINAL_UA, 2 * cmpffe.NOMINAL_UA]
        r = cmpffe.run(cmpffe.threshold_deck(h, vdd, bench, amps), work, f"case_peak_{bench}_{corner}")
        peaks = [(a, r.get(f"peak{k}", float("nan")) / vdd, bool(r.get(f"ok{k}"))) for k, a in enumerate(amps)]
        res[name] = (thr, peaks)
    return res


def verdicts(case, states, measured, check, corners):
    """The case's gate lines."""
    lines = []
    for c in corners:
        for name, bench, want, tol in states:
            if c not in want:
                continue
            got, peaks = measured[c][name]
            ok = abs(got - want[c]) <= tol * want[c]
            wrote = [p for a, p, w in peaks if w]
            peak = (f"; clk_p peaks at {min(wrote):.3f}..{max(wrote):.3f} of VDD over pushes of {peaks[0][0]:.1f}.."
                    f"{peaks[-1][0]:.0f} uA that write D, so a {CASE_LEVEL * 100:.0f} % level sits on the peak itself"
                    if wrote else "; no push tried wrote D")
            lines.append(f"{'PASS' if ok else 'FAIL'} case {case} reproduce {c} {name} clk_p above {CASE_LEVEL * 100:.0f} % "
                         f"of VDD: {got:.2f} uA, the case's {want[c]:.2f} uA (within {tol * 100:g} %: {'yes' if ok else 'no'})"
                         + peak)
        line, judged, per = check.get(c, (None, float("nan"), {}))
        names = [(name, bench) for name, bench, want, _ in states if c in want]
        missing = [name for name, bench in names if bench not in per]
        if line is None or missing:
            lines.append(f"FAIL case {case} judged {c} the check's threshold verdict does not name "
                         + (", ".join(missing) if line else "the threshold at this corner") + f": {line}")
            continue
        top = max(per[b] for _, b in names)
        # the judged figure is the larger state's, both as the check prints them (to 0.1 uA)
        ok = round(judged, 1) == round(top, 1)
        each = ", ".join(f"{name} {per[b]:.1f} uA" for name, b in names)
        lines.append(f"{'PASS' if ok else 'FAIL'} case {case} judged {c} the check judges {judged:.1f} uA, "
                     f"{'the larger' if ok else 'NOT the larger'} of {each} (its criterion: clk_p through "
                     f"{cmpffe.THR_LEVEL * 100:.0f} % of VDD and D written); its verdict: {line.split(' ', 1)[0]}")
    return lines


def planted(case, states, measured, check, corners):
    """The case's own gates held to their limits, on the measured values: the case's number moved
    so the re-measurement lies just past its tolerance (must fail) and just inside it (must pass);
    the check's verdict with one state's threshold raised over the judged value (must fail: not the
    larger) and with one state left out (must fail naming it). Each on the last state and corner."""
    c = corners[-1]
    name, bench, want, tol = next(s for s in reversed(states) if c in s[2])
    got = measured[c][name][0]
    lines = []
    # the case's number below the re-measurement (side low) or above it (high), by the tolerance
    # and 0.1 % more (must fail) or less (must pass)
    for side, edge in (("low", 1 + tol), ("high", 1 - tol)):
        for tag, factor, must in (("d", 0.999, "FAIL"), ("c", 1.001, "PASS")):
            number = got / edge * (factor if side == "low" else 2 - factor)
            moved = [(n, b, {**w, c: number} if n == name else w, t) for n, b, w, t in states]
            line = next(l for l in verdicts(case, moved, measured, check, [c]) if f" reproduce {c} {name} " in l)
            ok = line.startswith(must + " ")
            what = f"{side} (the case's number moved " + ("just past" if tag == "d" else "just inside") + f" {tol * 100:g} %)"
            lines.append(f"{'PASS' if ok else 'FAIL'} {tag}_case {case} reproduce {what}: "
                         f"{'as it must' if ok else 'NOT as it must'} ({must}): {line.split(' reproduce ', 1)[1]}")
    row = check.get(c)
    # one state raised over the judged value by 1 uA, by 0.06 uA (a printed digit more: must fail)
    # and by 0.04 uA (the same printed digit: must pass); one state left out
    cases = (("d", "larger", {**row[2], bench: row[1] + 1.0}, "NOT the larger", "raised 1 uA over the judged value"),
             ("d", "near", {**row[2], bench: row[1] + 0.06}, "NOT the larger", "raised 0.06 uA over the judged value"),
             ("c", "near", {**row[2], bench: row[1] + 0.04}, None, "raised 0.04 uA over the judged value"),
             ("d", "missing", {k: v for k, v in row[2].items() if k != bench}, f"does not name {name}",
              "left out of the check's verdict")) if row else ()
    for tag, what, per, reason, how in cases:
        line = next(l for l in verdicts(case, states, measured, {c: (row[0], row[1], per)}, [c]) if " judged " in l)
        ok = line.startswith("FAIL ") and reason in line if reason else line.startswith("PASS ")
        lines.append(f"{'PASS' if ok else 'FAIL'} {tag}_case {case} judged {what} {name} {how}: "
                     f"{('caught' if ok else 'NOT caught') if reason else ('passes' if ok else 'does NOT pass')}: "
                     f"{line.split(' judged ', 1)[1]}")
    if not row:
        lines.append(f"FAIL d_case {case} judged: no verdict of the check at {c} to plant in")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--ff-netlist", required=True)
    ap.add_argument("--bias-netlist", required=True)
    ap.add_argument("--check", required=True, help="the cmpffe stage's results on the extracted cell")
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    name = os.path.basename(os.path.normpath(a.case))
    try:
        name, states = read_case(a.case)
    except (CaseError, tomllib.TOMLDecodeError, OSError) as e:
        open(a.out, "w").write(f"FAIL case {name} {e}\n")
        print(f"FAIL case {name} {e}")
        return 1
    work = os.path.abspath(a.work or os.path.dirname(os.path.abspath(a.out)))
    nets = cmpffe.with_bias(a.netlists, a.bias_netlist, os.path.join(work, "nets"), a.ff_netlist)
    check = check_verdicts(a.check)
    corners = [c for c in cmpffe.funcsim.CORNERS if any(c in want for _, _, want, _ in states)]
    print(f"case {name}: {len(states)} states at {', '.join(corners)}", file=sys.stderr)
    got = dict(zip(corners, jobslots.map(lambda c: measure(c, nets, work, states, check), corners)))
    lines = verdicts(name, states, got, check, corners) + planted(name, states, got, check, corners)
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
