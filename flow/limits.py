#!/usr/bin/env python3
"""Every limit of the check held in place (stage `limits`): spec/limits.toml states each gate's
limit with literal values just past it (`fail`) and just inside it (`pass`) on each side; each
value goes through the gate's own judging code (JUDGES below: the functions the stages call),
and must be refused or accepted. A limit moved in the code, or a judge that cannot fail, fails
here naming the gate and the value.

Verdicts: `PASS|FAIL d_limits <gate> <value> ...` (a fail value, which the gate must refuse) and
`PASS|FAIL c_limits <gate> <value> ...` (a pass value, which it must accept); a gate of the spec
with no judge here, or a judge with no gate in the spec, fails as `limits spec`.

Usage: limits.py check [--spec spec/limits.toml]
       limits.py case DIR [--spec ...]   an independent case of planted values (case.toml: per
                                         [[gate]] an id naming one of the gates, `fail` and `pass`
                                         lists of values as text, the first number of each the
                                         value): each judged by the same code
       limits.py ids fail|pass           the manifest's ids (`<gate> <value>`), one a line
"""
import argparse
import os
import re
import sys
import tomllib

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)
sys.path.insert(0, os.path.join(FLOW, "spice"))
sys.path.insert(0, os.path.join(FLOW, "verify"))
import open_list  # noqa: E402
import widths  # noqa: E402
import arc_check  # noqa: E402
import cmpffe  # noqa: E402
import dlib_check  # noqa: E402
import driven  # noqa: E402
import libdiff  # noqa: E402
import verify_lib  # noqa: E402
sys.path.insert(0, os.path.join(FLOW, "openroad"))
import block_judge  # noqa: E402
sys.path.insert(0, os.path.join(FLOW, "sta"))
import sta_check  # noqa: E402
import models_check  # noqa: E402
import faults  # noqa: E402
sys.path.insert(0, os.path.join(FLOW, "selftest"))
import overlap  # noqa: E402
sys.path.insert(0, os.path.join(FLOW, "klayout"))
import kit_xor  # noqa: E402
import kitset  # noqa: E402

SPEC = os.path.join(ROOT, "spec", "limits.toml")


def _figure(kind, res):
    f = cmpffe.figure(kind, res)
    return f[2], f[5]


def _signoff(kind, res):
    _, ok, detail = cmpffe.signoff(kind, res)
    return ok, detail


def _all(*judged):
    """Every one of several judgements (an entry type each) must agree: (all accepted, details)."""
    oks = [ok for ok, _ in judged]
    if len(set(oks)) != 1:
        return None, "the entry types disagree: " + "; ".join(f"{ok}: {d}" for ok, d in judged)
    return oks[0], "; ".join(d for _, d in judged)


def _why(reasons):
    """block_judge's reasons as a judgement: (none, what it said)."""
    return not reasons, "; ".join(reasons) or "every limit met"


def _each(fn, n, v, others):
    """fn with v in each of its n places in turn, the others at `others`: every one must agree."""
    return _all(*[_why(fn(*[f"{v:g}" if i == k else others for i in range(n)])) for k in range(n)])


def _flags(n):
    """overlap.flags on what a recipe and a sub-make of `make -j2` would print, seeing -jn, JOBS=n."""
    import contextlib
    import io
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
        f.write(f"recipe MAKEFLAGS=[ -j{n} --jobserver-auth=fifo:/tmp/x] JOBS={n}\n"
                f"submake MAKEFLAGS=[ -j{n} --jobserver-auth=fifo:/tmp/x] JOBS={n}\n")
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        overlap.flags(f.name, 2, "x")
    os.unlink(f.name)
    said = out.getvalue().strip()
    return said.startswith("PASS "), said.split(" ", 2)[2]


def _kitset_netlist(pct):
    """kitset.netlist_verdict on an inverter whose N device is `pct` % wider than the kit's."""
    ports = ["A", "Y"] + kitset.POWER_PORTS
    ours = {"cell": "cft__inv_1", "pins": ["A", "Y"],
            "netlist": (ports, [(kitset.NMOS, round(0.65 * (1 + pct / 100), 6), 0.15), (kitset.PMOS, 1.0, 0.15)])}
    line = kitset.netlist_verdict("x", ours, (ports, [(kitset.NMOS, 0.65, 0.15), (kitset.PMOS, 1.0, 0.15)]))
    return line.startswith("PASS "), line.split(" ", 4)[4]


def _models(n):
    """models_check on two printings of the same values, one value's last digit moved by n."""
    ref = ["9.32742198e-09", "1.80000000e+00"]
    got = [f"9.3274219{8 + n}e-09", ref[1]]
    why = models_check.first_difference(ref, got)
    return why is None, why or f"{got[0]} against {ref[0]}: the same"


def _libverify(types, v, ref, offset=0.0):
    return _all(*[(verify_lib.judge(v, ref, t, offset)[0], f"{t} {v:g} against {ref:g}") for t in types])


# gate: value -> (accepted, what the gate's code said). Each builds the measurement the gate's
# stage would have, with the value planted, and calls the function that stage calls.
JUDGES = {
    "arccheck": lambda v: (arc_check.within(v, 1.0)[0], f"table {v:g} ns against 1 ns simulated"),
    "dliberty_delay": lambda v: (dlib_check.within(v * 800, 800, dlib_check.TOL), f"table {v * 800:g} ps, bench 800 ps"),
    "dliberty_hold": lambda v: (dlib_check.within(v * 800, 800, dlib_check.HOLD_TOL), f"table {v * 800:g} ps, bench 800 ps"),
    "dliberty_power": lambda v: (dlib_check.within(v * 300, 300, dlib_check.POWER_TOL), f"Liberty {v * 300:g}, bench 300"),
    "zin": lambda v: _signoff("zin", {"zin": v * 1e4, "zcalc": 1e4}),
    "threshold": lambda v: _figure("threshold", {"threshold_w0": v * 1e-6, "threshold_w1": 20e-6}),
    "pulse": lambda v: _figure("pulse", {"pw_r": v * cmpffe.PUSH_NS * 1e-9}),
    "vbias": lambda v: _figure("vbias", {"vbias": v}),
    "ibias": lambda v: _figure("ibias", {"ibias": -v * 1e-6}),
    "standby": lambda v: _figure("standby", {"iff_on": -1e-5, "iff_on_q0": -1e-5, "iff_off": -v / 100 * 1e-5,
                                             "iff_off_q0": -v / 100 * 1e-5 / 2}),
    "setup": lambda v: _figure("setup", {"setup_rise": v * 1e-12, "setup_fall": -100e-12}),
    "hold": lambda v: _figure("hold", {"hold_rise": v * 800e-12, "hold_fall": 100e-12, "cq_r": 800e-12, "cq_f": 900e-12}),
    "clk2q": lambda v: _signoff("clk2q", {"cq_r": v * 1e-12, "cq_f": 900e-12, "e_r": 0.0, "e_f": 0.0}),
    "libverify_delay": lambda v: _libverify(["cell_rise", "cell_fall", "rise_transition", "fall_transition", "enable", "disable"], v, 1.0),
    "libverify_rel": lambda v: _libverify(["capacitance", "leakage"], v, 1.0),
    "libverify_power": lambda v: _libverify(["power"], v, 0.01, 0.01),
    "driven": lambda v: (driven.verdict(open_list.Judge(None, "driven"), "driven", "cf__probe", v * 100e-12, 100e-12)
                         .startswith("PASS "), f"{v:g} x the kit's 100 ps"),
    "widths": lambda v: (widths.no_wider(int(v), 9), f"{int(v)} sites, the kit's 9"),
    "libdiff_delay": lambda v: (libdiff.within(v, libdiff.DELAY_PCT), f"a delay entry {v:g} % changed"),
    "libdiff_power": lambda v: (libdiff.within(v, libdiff.POWER_PCT), f"a power entry {v:g} % changed"),
    "sta_setup": lambda v: (sta_check.setup_moved(v, -0.7), f"required time moved by {v:g} ns, table setup -0.7 ns"),
    "sta_area": lambda v: (sta_check.area_matches(v, 25.0), f"area {v:g} um2 linked, the Liberty's 25"),
    "sta_arrival": lambda v: (sta_check.arrived(v), f"arrival {v:g} ns"),
    "kitxor": lambda v: (not kit_xor.is_copy(v), f"XOR {v:g} of the union against a kit cell"),
    "models": lambda v: _models(int(v)),
    "kitset_netlist": lambda v: _kitset_netlist(v),
    "jobslots_flags": lambda v: _flags(int(v)),
    "fault_marker": lambda v: (faults.near((0.0, 0.0, 0.1, 0.17), [0.1 + v, 0.0, 0.2, 0.17], 0.0),
                               f"a marker {v:g} um right of a 0.1 x 0.17 um gap"),
    "block_route": lambda v: _each(block_judge.route, 3, v, "0"),
    "block_antenna": lambda v: _each(block_judge.antenna, 2, v, "0"),
    "block_wns": lambda v: _all(*[_why(block_judge.sta(*args, "2", "0", "0")) for args in ((f"{v:g}", "0.1"), ("0.1", f"{v:g}"))]),
    "block_paths": lambda v: _why(block_judge.sta("0.1", "0.1", f"{v:g}", "0", "0")),
    "block_sta_counts": lambda v: _all(*[_why(block_judge.sta("0.1", "0.1", "2", *args)) for args in ((f"{v:g}", "0"), ("0", f"{v:g}"))]),
}


def load(path=SPEC):
    with open(path, "rb") as f:
        return tomllib.load(f)["gate"]


def fmt(v):
    return f"{v:g}"


def judge_one(gate, v, must_pass):
    """One verdict line: the gate's code on value v, which it must accept (must_pass) or refuse."""
    tag = "c_limits" if must_pass else "d_limits"
    if gate not in JUDGES:
        return f"FAIL {tag} {gate} {fmt(v)} no judge of this gate in flow/limits.py"
    try:
        ok, said = JUDGES[gate](v)
    except (ValueError, TypeError, KeyError, ZeroDivisionError) as e:
        return f"FAIL {tag} {gate} {fmt(v)} the gate's code stopped: {e}"
    if ok is None:
        return f"FAIL {tag} {gate} {fmt(v)} {said}"
    right = ok == must_pass
    verb = ("accepted" if ok else "refused")
    want = "must accept" if must_pass else "must refuse"
    return f"{'PASS' if right else 'FAIL'} {tag} {gate} {fmt(v)} {verb} ({want}): {said}"


def check(spec):
    lines = []
    for gate, g in spec.items():
        for v in g.get("fail", []):
            lines.append(judge_one(gate, v, False))
        for v in g.get("pass", []):
            lines.append(judge_one(gate, v, True))
        if not g.get("fail") or not g.get("pass"):
            lines.append(f"FAIL limits spec {gate} has no value past its limit or none inside it")
    for gate in sorted(set(JUDGES) - set(spec)):
        lines.append(f"FAIL limits spec {gate}: a judge with no limit in spec/limits.toml")
    if not any(l.startswith("FAIL limits spec") for l in lines):
        lines.append(f"PASS limits spec {len(spec)} gates, each with values past and inside its limit and a judge")
    return lines


# The independent case's gate ids (prose) -> the gates of spec/limits.toml, by a word of the id.
CASE_WORDS = [("arccheck", "arccheck"), ("cell_rise", "dliberty_delay"), ("zin", "zin"), ("threshold", "threshold"),
              ("pulse", "pulse"), ("vbias", "vbias"), ("ibias", "ibias"), ("standby", "standby")]
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def case(folder):
    name = os.path.basename(os.path.normpath(folder))
    path = os.path.join(folder, "case.toml")
    if not os.path.isfile(path):
        return [f"FAIL case {name} no case at {path}"]
    with open(path, "rb") as f:
        entries = tomllib.load(f).get("gate", [])
    lines = []
    for e in entries:
        words = re.findall(r"[A-Za-z_0-9]+", e.get("id", ""))
        gate = next((g for w, g in CASE_WORDS if w in words), None)
        if gate is None:
            lines.append(f"FAIL case {name} {e.get('id')!r} names no gate the check holds (flow/limits.py CASE_WORDS)")
            continue
        for kind, must_pass in (("fail", False), ("pass", True)):
            for text in e.get(kind, []):
                m = NUMBER.search(text)
                if not m:
                    lines.append(f"FAIL case {name} {gate} {kind} {text!r} holds no number")
                    continue
                line = judge_one(gate, float(m.group(0)), must_pass)
                lines.append(f"{line.split(' ', 1)[0]} case {name} {gate} {kind} {fmt(float(m.group(0)))} "
                             f"({text}): {line.split(' ', 4)[4]}")
    if not entries:
        lines.append(f"FAIL case {name} no [[gate]] in {path}")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["check", "case", "ids"])
    ap.add_argument("arg", nargs="?")
    ap.add_argument("--spec", default=SPEC)
    a = ap.parse_args()
    spec = load(a.spec)
    if a.what == "ids":
        for gate, g in spec.items():
            for v in g.get(a.arg, []):
                print(f"{gate} {fmt(v)}")
        return 0
    lines = check(spec) if a.what == "check" else case(a.arg)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
