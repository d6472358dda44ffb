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
       limits.py pairs DIR               an independent case of worst-of-two judgements (case.toml:
                                         [[pair]] gate, values by name, expect met or missed)
       limits.py ids fail|pass|holds     the manifest's ids (`<gate> <value>`), one a line
"""
import argparse
import contextlib
import importlib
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
import funcsim  # noqa: E402
import dlib_check  # noqa: E402
import dlib_entries  # noqa: E402
import driven  # noqa: E402
import libdiff  # noqa: E402
import verify_lib  # noqa: E402
import antenna_check  # noqa: E402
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
import limit_scan  # noqa: E402
import limit_mutants  # noqa: E402
import gates  # noqa: E402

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


VDD = 1.8  # the planted levels' supply (a share of VDD is what each judge reads)


def _ngspice(lets, lines):
    """The verdict `ok` of a bench's own ngspice control lines on planted values (`let`s): the
    judgement runs where the bench runs it, in ngspice's control language."""
    import tempfile
    deck = ["* flow/limits.py: a bench's verdict lines on planted values", "V1 1 0 1", "R1 1 0 1", ".control",
            *[f"let {k} = {v!r}" for k, v in lets.items()], *lines, "echo RES ok $&ok", "quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as work:
        r = cmpffe.run(deck, work, "judge")
    if "ok" not in r:
        raise ValueError("ngspice printed no verdict")
    return r["ok"] == 1


def _push(v):
    """thr_fire / thr_written: [D written, clk_p peak, Q, SB] (shares of VDD) through push_test."""
    d, peak, q, sb = v
    ok = _ngspice({"mx": peak * VDD, "qe": q * VDD, "sbe": sb * VDD}, cmpffe.push_test(VDD, int(d)))
    return ok, f"writing {int(d)}: clk_p peaks at {peak:g} VDD, Q at {q:g} VDD, SB at {sb:g} VDD 5 ns after the push"


def _capture(v):
    """capture: [Q's end state, Q at the end, CLK-to-Q / nominal] through capture_test (1 ns nominal)."""
    q_end, qf, dd = v
    ok = _ngspice({"qf": qf * VDD, "dd": dd * 1e-9}, cmpffe.capture_test(VDD, int(q_end), 1e-9))
    return ok, f"Q to {int(q_end)}: Q at {qf:g} VDD at the end, CLK-to-Q {dd:g} x the nominal"


def _level(v):
    want, x = v
    ok, got = funcsim.vector_ok(str(int(want)), None, x * VDD, VDD)
    return ok, f"a {int(want)} expected, output at {x:g} VDD read as {got}"


def _verify_cell(check, sims):
    """verify_lib.verify_cell on one planted check of two sensitising states (their simulations)."""
    cell = {"_checks": [dict(check, group=verify_lib.GROUP[check["type"]], arc="A->X combinational", insts=[0, 1])],
            "_insts": [{}, {}], "outputs": [], "leakage": [], "cell_leakage": None, "_leak": []}
    r = verify_lib.verify_cell(cell, sims, [], "tt_025C_1v80", 1.8)[0]
    return r["ok"], r["text"]


def _max_cap(v, span=None):
    """verify_lib.judge_max_cap on two driven edges' transitions (ns) at 0.9 and 1.1 pF, the Liberty's 1 pF
    (with `span`: the tables' loads, pF)."""
    ch = {"arc": "X", "lib": 1.0, "mt": 1.5, "loads": (0.9, 1.1), "slew": 1.5, "lo": [0, 1], "hi": [2, 3]}
    if span:
        ch["span"] = span
    r = verify_lib.judge_max_cap(ch, [{"transition": x} for x in v])
    return r["ok"], r["text"]


def _pair_res(gate, v):
    """The bench measurements (cmpffe.measure's keys, in s and A) a pair gate's value stands for."""
    if gate == "setup_pair":
        return {"setup_rise": v[0] * 1e-12, "setup_fall": v[1] * 1e-12}
    if gate == "hold_pair":
        return {"hold_rise": v[0] * 1e-12, "hold_fall": v[1] * 1e-12, "cq_r": v[2] * 1e-12, "cq_f": v[3] * 1e-12}
    if gate == "standby_pair":
        return {"iff_on": -v[0] * 1e-6, "iff_on_q0": -v[1] * 1e-6, "iff_off": -v[2] * 1e-6, "iff_off_q0": -v[3] * 1e-6}
    if gate == "threshold_pair":
        return {"threshold_w0": v[0] * 1e-6, "threshold_w1": v[1] * 1e-6}
    return {"cq_r": v[0] * 1e-12, "cq_f": v[1] * 1e-12, "e_r": 0.0, "e_f": 0.0}


def _pair(gate, kind):
    """A judge of cmpffe's figure (or sign-off result) `kind` on a pair gate's value."""
    if kind == "clk2q":
        return lambda v: _signoff(kind, _pair_res(gate, v))
    return lambda v: _figure(kind, _pair_res(gate, v))


# gate: value -> (accepted, what the gate's code said). Each builds the measurement the gate's
# stage would have, with the value planted, and calls the function that stage calls.
JUDGES = {
    "arccheck": lambda v: (arc_check.within(v, 1.0)[0], f"table {v:g} ns against 1 ns simulated"),
    "dliberty_delay": lambda v: (dlib_check.within(v * 800, 800, dlib_check.TOL), f"table {v * 800:g} ps, bench 800 ps"),
    "dliberty_hold": lambda v: (dlib_check.within(v * 800, 800, dlib_check.HOLD_TOL), f"table {v * 800:g} ps, bench 800 ps"),
    "dliberty_power": lambda v: (dlib_check.within(v * 300, 300, dlib_check.POWER_TOL), f"Liberty {v * 300:g}, bench 300"),
    "dlib_constraint": lambda v: (dlib_entries.constraint_ok(-673.8 + v, -673.8), f"table {-673.8 + v:g} ps, bench -673.8 ps"),
    "dlib_transition": lambda v: (dlib_entries.share_ok(v * 0.3026, 0.3026, dlib_entries.TRANSITION_TOL),
                                  f"table {v * 0.3026:g} ns, bench 0.3026 ns"),
    "dlib_cap": lambda v: (dlib_entries.share_ok(v * 12.54, 12.54, dlib_entries.CAP_TOL), f"Liberty {v * 12.54:g} fF, bench 12.54 fF"),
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
    "libverify_delay_abs": lambda v: _libverify(["cell_rise", "cell_fall", "rise_transition", "fall_transition", "enable",
                                                 "disable"], v, 0.0),
    "libverify_rel": lambda v: _libverify(["capacitance", "leakage", "max_capacitance"], v, 1.0),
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
    "kitxor_alike": lambda v: (kit_xor.alike(460, 460 + int(v)), f"shapes 460 and {460 + int(v)} nm wide"),
    "models": lambda v: _models(int(v)),
    "kitset_netlist": lambda v: _kitset_netlist(v),
    "jobslots_flags": lambda v: _flags(int(v)),
    "fault_marker": lambda v: (faults.near((0.0, 0.0, 0.1, 0.17), [0.1 + v, 0.0, 0.2, 0.17], 0.0),
                               f"a marker {v:g} um right of a 0.1 x 0.17 um gap"),
    "block_route": lambda v: _each(block_judge.route, 3, v, "0"),
    "block_antenna": lambda v: _each(block_judge.antenna, 2, v, "0"),
    "block_wns": lambda v: _all(*[_why(block_judge.sta(*args, "2", "0", "0")) for args in ((f"{v:g}", "0.1"), ("0.1", f"{v:g}"))]),
    "block_paths": lambda v: _why(block_judge.sta("0.1", "0.1", f"{v:g}", "0", "0")),
    "antenna_gate": lambda v: (not antenna_check.pin_faults("S", {"ANTENNAGATEAREA": v * 0.252}, 0.252, False, 0.0),
                               f"ANTENNAGATEAREA {v * 0.252:g} um2, the schematic's 0.252"),
    "antenna_diff": lambda v: (not antenna_check.pin_faults("A0", {"ANTENNADIFFAREA": v * 0.2394}, 0.0, True, 0.2394),
                               f"ANTENNADIFFAREA {v * 0.2394:g} um2, extracted 0.2394"),
    "libverify_worst": lambda v: _verify_cell({"type": "cell_rise", "table": "cell_rise", "what": "delay", "lib": 1.0},
                                              [{"delay": v[0]}, {"delay": v[1]}]),
    "libverify_energy": lambda v: _verify_cell({"type": "power", "table": "rise_power", "what": "energy", "lib": 0.01, "load": 0.0},
                                               [{"delay": v[0], "energy": v[1]}, {"delay": v[2], "energy": v[3]}]),
    "maxcap_worst": lambda v: _max_cap(v),
    "maxcap_span": lambda v: _max_cap(v, (0.5, 1.0)),
    "setup_pair": _pair("setup_pair", "setup"),
    "hold_pair": _pair("hold_pair", "hold"),
    "standby_pair": _pair("standby_pair", "standby"),
    "threshold_pair": _pair("threshold_pair", "threshold"),
    "clk2q_pair": _pair("clk2q_pair", "clk2q"),
    "funcsim_level": _level,
    "run_end": lambda v: (funcsim.ran_to_end(v * 1e-6, 1e-6), f"the last point at {v:g} of the stop time"),
    "thr_fire": _push,
    "thr_written": _push,
    "state_held": lambda v: (cmpffe.state_held(int(v[0]), v[1] * VDD, v[2] * VDD, VDD),
                             f"Q = {int(v[0])} held? Q at {v[1]:g} VDD, SB at {v[2]:g} VDD"),
    "capture": _capture,
    "block_sta_counts": lambda v: _all(*[_why(block_judge.sta("0.1", "0.1", "2", *args)) for args in ((f"{v:g}", "0"), ("0", f"{v:g}"))]),
}


def load(path=SPEC):
    with open(path, "rb") as f:
        return tomllib.load(f)["gate"]


fmt = gates.value_text


def judged(gate, v):
    """(accepted: True, False, or None when the gate's code gave no verdict; what it said)."""
    if gate not in JUDGES:
        return None, "no judge of this gate in flow/limits.py"
    try:
        return JUDGES[gate](v)
    except (ValueError, TypeError, KeyError, ZeroDivisionError) as e:
        return None, f"the gate's code stopped: {e}"


def judge_one(gate, v, must_pass):
    """One verdict line: the gate's code on value v, which it must accept (must_pass) or refuse."""
    tag = "c_limits" if must_pass else "d_limits"
    ok, said = judged(gate, v)
    if ok is None:
        return f"FAIL {tag} {gate} {fmt(v)} {said}"
    right = ok == must_pass
    verb = ("accepted" if ok else "refused")
    want = "must accept" if must_pass else "must refuse"
    return f"{'PASS' if right else 'FAIL'} {tag} {gate} {fmt(v)} {verb} ({want}): {said}"


def swapped(v, pairs):
    """A value with each index pair of `pairs` exchanged (the other edge or state first)."""
    if not pairs:
        return v
    w = list(v)
    for i, j in pairs:
        w[i], w[j] = w[j], w[i]
    return w


def check(spec):
    lines = []
    for gate, g in spec.items():
        for v in g.get("fail", []):
            lines.append(judge_one(gate, v, False))
        for v in g.get("pass", []):
            lines.append(judge_one(gate, v, True))
        if not g.get("fail") or not g.get("pass"):
            lines.append(f"FAIL limits spec {gate} has no value past its limit or none inside it")
        for kind in ("fail", "pass"):
            for v in g.get(kind, []):
                other = swapped(v, g.get("swap", []))
                if other not in g.get(kind, []):
                    lines.append(f"FAIL limits spec {gate} {fmt(v)} ({kind}) has no value in the other order ({fmt(other)})")
    for gate in sorted(set(JUDGES) - set(spec)):
        lines.append(f"FAIL limits spec {gate}: a judge with no limit in spec/limits.toml")
    if not any(l.startswith("FAIL limits spec") for l in lines):
        lines.append(f"PASS limits spec {len(spec)} gates, each with values past and inside its limit and a judge")
    for gate, g in spec.items():
        if "holds" not in g:
            lines.append(f"FAIL limits spec {gate} does not say which constants of the code it holds (`holds`)")
        for ref in g.get("holds", []):
            lines.append(held(gate, g, ref))
    lines.append(scan_verdict(spec))
    lines += scan_plants(spec)
    lines += mutant_verdicts(spec)
    return lines


# The modules whose judges the gates call: every worst-of-several they judge by is mutated.
def _judged_modules():
    return {m.__name__: m for m in (arc_check, cmpffe, funcsim, dlib_check, dlib_entries, driven, libdiff, verify_lib,
                                     antenna_check, block_judge, sta_check, models_check, faults, overlap, kit_xor,
                                     kitset, widths, open_list)}


def one_order(spec):
    """The spec with each pair gate's values in one order only (the damaged copy of `limits mutants`)."""
    out = {}
    for gate, g in spec.items():
        g = dict(g)
        for kind in ("fail", "pass"):
            kept = []
            for v in g.get(kind, []):
                if swapped(v, g.get("swap", [])) not in kept:
                    kept.append(v)
            g[kind] = kept
        out[gate] = g
    return out


def mutants(spec):
    def verdicts(gate):
        # the verdict and what its line reports: a fixed pick that changes either is seen
        return {fmt(v): judged(gate, v) for kind in ("fail", "pass") for v in spec[gate].get(kind, [])}
    return limit_mutants.survivors(_judged_modules(), sorted(spec), verdicts)


def mutant_verdicts(spec):
    """`limits mutants`: every selection of the worse input a judge runs, replaced by a fixed pick,
    turns a verdict; `d_limits mutants one_order`: with each pair in one order only, one survives
    (the guard can fail); both name the selections."""
    got = mutants(spec)
    alive = [f"{w} `{what}` as {how}" for w, what, how, turned in got if turned is None]
    lines = [(f"FAIL limits mutants {len(alive)} of {len(got)} fixed picks of a worst-of-several turn no verdict: "
              + "; ".join(alive)) if alive else
             f"PASS limits mutants each of {len(got)} fixed picks of a worst-of-several turns a verdict "
             f"({len({w for w, *_ in got})} selections in the judges' code)"]
    half = [f"{w} `{what}` as {how}" for w, what, how, turned in mutants(one_order(spec)) if turned is None]
    lines.append(f"{'PASS' if half else 'FAIL'} d_limits mutants one_order every pair in one order only: "
                 + (f"{len(half)} fixed picks survive, caught: " + "; ".join(half[:4]) if half else "NOT caught: none survives"))
    return lines


# A held constant is moved by this share of itself (by 1 when it is 0), each way, and a verdict of
# its gate's values must change each time: the values sit within that much of the limit, and the
# gate's code reads the constant when it judges.
MOVE = 0.02


def _resolve(ref):
    """(container, key, value) of `module.NAME[.key ...]` (a key of a dict, an index of a tuple)."""
    parts = ref.split(".")
    holder, key = importlib.import_module(parts[0]), parts[1]
    path = [(holder, key)]
    value = getattr(holder, key)
    for k in parts[2:]:
        k = int(k) if isinstance(value, (tuple, list)) else k
        path.append((value, k))
        value = value[k]
    return path, value


def _set(path, new):
    """Put `new` at the end of `path`, rebuilding the tuples on the way."""
    for holder, key in reversed(path):
        if isinstance(holder, tuple):
            new = tuple(new if i == key else v for i, v in enumerate(holder))
            continue
        if isinstance(holder, (dict, list)):
            holder[key] = new
        else:
            setattr(holder, key, new)
        return


@contextlib.contextmanager
def moved(ref, sign):
    """The constant `ref` moved one MOVE the way of `sign` while inside."""
    path, value = _resolve(ref)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{ref} is {value!r}, not a number")
    step = 1 if value == 0 or isinstance(value, int) and abs(value * MOVE) < 1 else abs(value) * MOVE
    _set(path, value + sign * (round(step) if isinstance(value, int) else step))
    try:
        yield value + sign * step
    finally:
        _set(path, value)


def _verdicts(gate, g):
    """(value, accepted: True, False or None) of each of the gate's values."""
    return [(fmt(v), judged(gate, v)[0]) for kind in ("fail", "pass") for v in g.get(kind, [])]


def held(gate, g, ref):
    """`limits held <gate> <ref>`: the constant moved each way changes a verdict of the gate."""
    try:
        base = _verdicts(gate, g)
        said = []
        for sign, way in ((1, "up"), (-1, "down")):
            with moved(ref, sign) as new:
                now = _verdicts(gate, g)
            flipped = [v for (v, a), (_, b) in zip(base, now) if a != b]
            if not flipped:
                return (f"FAIL limits held {gate} {ref} moved {way} to {new:g}: no value of the gate changes its "
                        f"verdict (a value is not within {MOVE:.0%} of the limit, or the gate does not read it)")
            said.append(f"{way} to {new:g}: {', '.join(flipped)} turned")
    except (ImportError, AttributeError, KeyError, IndexError, TypeError, ValueError) as e:
        return f"FAIL limits held {gate} {ref} cannot be moved: {e}"
    return f"PASS limits held {gate} {ref} moved {'; '.join(said)}"


# Modules planted in an empty tree for the scan: each must be found (d_limits scan <kind>), and a
# module that neither judges nor stops must not be read (c_limits scan builder).
SCAN_PLANTS = {
    "typed": ("judge_typed.py", "def level(x, vdd):\n    return x > 0.55 * vdd  # PASS\n"),
    "constant": ("judge_constant.py", "SPREAD = 0.3\n\n\ndef fine(x):\n    ok = x < SPREAD\n    return ok  # FAIL\n"),
    "passed": ("judge_passed.py", "SLACK = 0.1\n\n\ndef near(a, b, tol):\n    return abs(a - b) <= tol * b\n\n\n"
               "def use(a, b):\n    return near(a, b, SLACK)  # PASS\n"),
    "option": ("judge_option.py", "import argparse\nMARGIN = 2.5\nap = argparse.ArgumentParser()\n"
               "ap.add_argument('--margin', type=float, default=MARGIN)  # FAIL\n"),
}
SCAN_BUILDER = ("builder.py", "def place(x, dbu):\n    return (x * dbu > 10.0)\n")


def scan_plants(spec):
    """The scan on planted modules, one at a time in an empty tree, with spec/limits.toml's holds."""
    import tempfile
    holds = {h for g in spec.values() for h in g.get("holds", [])}
    lines = []
    for kind, (fname, text) in list(SCAN_PLANTS.items()) + [("builder", SCAN_BUILDER)]:
        with tempfile.TemporaryDirectory() as root:
            with open(os.path.join(root, fname), "w") as f:
                f.write(text)
            found = [(ref, what) for ref, _, what in limit_scan.scan(root) if ref is None or ref not in holds]
        said = "; ".join(f"{ref or 'typed'}: {what}" for ref, what in found) or "nothing found"
        if kind == "builder":
            lines.append(f"{'PASS' if not found else 'FAIL'} c_limits scan builder a module that neither judges nor stops "
                         f"is not read: {said}")
        else:
            lines.append(f"{'PASS' if found else 'FAIL'} d_limits scan {kind} {'caught' if found else 'NOT caught'}: {said}")
    return lines


def scan_verdict(spec):
    """`limits scan`: every limit a comparison of the flow reads is held by a gate; none typed in."""
    holds = {h for g in spec.values() for h in g.get("holds", [])}
    bad = []
    for ref, where, what in limit_scan.scan():
        if ref is None:
            bad.append(f"{where}: {what} (a limit typed in: name it and hold it)")
        elif not any(h == ref or h.startswith(ref + ".") for h in holds):
            bad.append(f"{where}: {ref} in `{what}` held by no gate of spec/limits.toml")
    if bad:
        return f"FAIL limits scan {len(bad)} limits not held: " + "; ".join(bad)
    return f"PASS limits scan every limit the flow's comparisons read is held ({len(holds)} constants)"


# The independent case's gate ids (prose) -> the gates of spec/limits.toml, by a word of the id
# (the first that matches: a push that fires or writes before the threshold figure itself).
CASE_WORDS = [("arccheck", "arccheck"), ("cell_rise", "dliberty_delay"), ("zin", "zin"), ("fires", "thr_fire"),
              ("writes", "thr_written"), ("funcsim", "funcsim_level"), ("threshold", "threshold"), ("pulse", "pulse"),
              ("vbias", "vbias"), ("ibias", "ibias"), ("standby", "standby")]
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _share(text, name, default=None):
    """`<name> at 0.899 VDD` -> 0.899, `<name> at VDD` -> 1, `<name> at 0` -> 0 (a share of VDD)."""
    m = re.search(rf"\b{name} (?:at|peaks at) (VDD|[-\d.]+ VDD|0)(?![\d.])", text)
    if not m:
        if default is None:
            raise ValueError(f"no level of {name} in {text!r}")
        return default
    return 1.0 if m.group(1) == "VDD" else float(m.group(1).split()[0])


def _push_text(text):
    """A planted push: `writing 1: Q at 0.899 VDD, SB at 0`, `clk_p peaks at 0.499 VDD, Q and SB
    written` -> [D, clk_p's peak, Q, SB] (writing 1 when the text names no state; `written`: Q at
    D's rail, SB at the other; clk_p at VDD when the text names no peak)."""
    m = re.search(r"writing ([01])", text)
    d = int(m.group(1)) if m else 1
    written = "Q and SB written" in text
    q = float(d) if written else _share(text, "Q")
    sb = float(1 - d) if written else _share(text, "SB")
    return [d, _share(text, "clk_p", 1.0), q, sb]


def _level_text(text):
    """`a 1 expected, output at 0.799 VDD` -> [1, 0.799]."""
    m = re.search(r"a ([01]) expected", text)
    if not m:
        raise ValueError(f"no expected level in {text!r}")
    return [int(m.group(1)), _share(text, "output")]


def _first_number(text):
    m = NUMBER.search(text)
    if not m:
        raise ValueError(f"{text!r} holds no number")
    return float(m.group(0))


# how a case's text becomes a gate's value (the first number of it unless named here)
CASE_VALUES = {"thr_fire": _push_text, "thr_written": _push_text, "funcsim_level": _level_text}


def read_case(folder, table):
    """(the case's name, its [[table]] entries, the case file), or (name, None, the FAIL line) when the
    folder holds no case.toml."""
    name = os.path.basename(os.path.normpath(folder))
    path = os.path.join(folder, "case.toml")
    if not os.path.isfile(path):
        return name, None, f"FAIL case {name} no case at {path}"
    with open(path, "rb") as f:
        return name, tomllib.load(f).get(table, []), path


def case(folder):
    name, entries, path = read_case(folder, "gate")
    if entries is None:
        return [path]
    lines = []
    for e in entries:
        words = re.findall(r"[A-Za-z_0-9]+", e.get("id", ""))
        gate = next((g for w, g in CASE_WORDS if w in words), None)
        if gate is None:
            lines.append(f"FAIL case {name} {e.get('id')!r} names no gate the check holds (flow/limits.py CASE_WORDS)")
            continue
        for kind, must_pass in (("fail", False), ("pass", True)):
            for text in e.get(kind, []):
                try:
                    value = CASE_VALUES.get(gate, _first_number)(text)
                except ValueError as err:
                    lines.append(f"FAIL case {name} {gate} {kind} {err}")
                    continue
                line = judge_one(gate, value, must_pass)
                lines.append(f"{line.split(' ', 1)[0]} case {name} {gate} {kind} {fmt(value)} "
                             f"({text}): {line.split(' ', 4)[4]}")
    if not entries:
        lines.append(f"FAIL case {name} no [[gate]] in {path}")
    return lines


# A pairs case's value names (ps, uA) -> cmpffe.measure's keys (s, A)
PAIR_KEYS = {"setup_rise": ("setup_rise", 1e-12), "setup_fall": ("setup_fall", 1e-12), "hold_rise": ("hold_rise", 1e-12),
             "hold_fall": ("hold_fall", 1e-12), "clk_to_q_rise": ("cq_r", 1e-12), "clk_to_q_fall": ("cq_f", 1e-12),
             "active_q1": ("iff_on", -1e-6), "active_q0": ("iff_on_q0", -1e-6), "standby_q1": ("iff_off", -1e-6),
             "standby_q0": ("iff_off_q0", -1e-6), "threshold_w0": ("threshold_w0", 1e-6),
             "threshold_w1": ("threshold_w1", 1e-6)}


def pairs_case(folder):
    """An independent case of worst-of-two judgements (case.toml: [[pair]] gate, values by name,
    expect `met` or `missed ...`), each through cmpffe.figure, the stage's own code."""
    name, pairs, path = read_case(folder, "pair")
    if pairs is None:
        return [path]
    lines = []
    for k, p in enumerate(pairs):
        unknown = [n for n in p.get("values", {}) if n not in PAIR_KEYS]
        if unknown or p.get("gate") not in cmpffe.FIGURES:
            lines.append(f"FAIL case {name} {k + 1} {p.get('gate')} names no value or figure of the bench: {unknown}")
            continue
        res = {PAIR_KEYS[n][0]: v * PAIR_KEYS[n][1] for n, v in p["values"].items()}
        fig = cmpffe.figure(p["gate"], res)
        want = not p.get("expect", "").startswith("missed")
        lines.append(f"{'PASS' if fig[2] == want else 'FAIL'} case {name} {k + 1} {p['gate']} {'met' if fig[2] else 'missed'} "
                     f"({'as' if fig[2] == want else 'NOT as'} the case expects: {p.get('expect')}): {fig[5]} (target {fig[3]})")
    if not pairs:
        lines.append(f"FAIL case {name} no [[pair]] in {path}")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["check", "case", "pairs", "ids"])
    ap.add_argument("arg", nargs="?")
    ap.add_argument("--spec", default=SPEC)
    a = ap.parse_args()
    spec = load(a.spec)
    if a.what == "ids":
        for gate, g in spec.items():
            for v in g.get(a.arg, []):
                print(f"{gate} {fmt(v)}")
        return 0
    lines = check(spec) if a.what == "check" else pairs_case(a.arg) if a.what == "pairs" else case(a.arg)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
