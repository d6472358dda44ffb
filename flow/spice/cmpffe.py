#!/usr/bin/env python3
"""Measurements of the CMPFFE (and its bias cell) in ngspice, and reports/cmpffe.md.

Per corner (tt, ss, ff): the bias cell's VBIAS and current; the flip-flop's static current
active and in standby; the push threshold in each storage state (bisections, 400 ps push: the
least push that fires clk_p and writes D, the larger of writing 0 and writing 1); the clk_p width and
CLK-to-Q (from 50 % of the current pulse to 50 % of Q) at the nominal push; setup and hold
of D, D rising and D falling, by the 10 % push-out definition (bisections); Zin at I_IN from an
AC analysis against 1/(gm1+gm2) from the operating point; energy per clock event; and the function over a D/EN_B/push/pull sequence
against the Verilog model run in Icarus.

Usage: cmpffe.py --netlists DIR --models DIR --out RESULTS [--report FILE] [--name N]
       [--corners tt,ss,ff] [--open-list OPEN.md] [--expect-fail CHECK,...] [--limit-cases]
DIR holds cf__cmpffe_1.spice and cf__cmbias_1.spice (the circuit schematic, or extracted views).
The stated requirements are design figures (vbias, ibias, standby, threshold, pulse, and from
check setup_hold the figures setup and hold, each the worse of D's two edges, per corner),
judged against OPEN.md, the one list of figures not yet met (flow/open_list.py, stage key
`<name> <corner> <figure>`); the other checks (clk2q, zin, function) are sign-off results, PASS
or FAIL. --limit-cases: setup and hold also judged with the limit 1 ps below the measured value
(d_<name>_limit <corner> setup|hold, must fail as a missed target) and at it (c_<name>_limit,
must pass). --expect-fail (a damaged copy): per corner of --caught-at (default: all), the
damage is caught only when one of the named checks reports its reason: function, Q over the
whole sequence measured and differing from the model; pulse, a measured clk_p width over the
bound; threshold, a measured threshold out of bounds that names the storage state (a missing
measurement is never a catch); at the other corners the named checks must stay within bounds.
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import funcsim  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import open_list  # noqa: E402
import jobslots  # noqa: E402 (flow/, on the path through funcsim)

FF, BIAS = "cf__cmpffe_1", "cf__cmbias_1"
PUSH_NS = 0.4          # push (and pull) pulse width
EDGE_NS = 0.05         # current pulse rise/fall
NOMINAL_UA = 50.0      # nominal push amplitude
LOAD_F = 5e-15
THR_STEPS = 10         # threshold bisection over 0..100 uA: 0.1 uA
SH_STEPS = 11          # setup/hold bisection over 3.5 ns: 1.7 ps
# The event sequence samples levels only: the solver's step may grow to 50 ps between edges.
ZIN_TOL = 0.10
# Stated requirements (DESIGN.md): what a good cell shows at every corner.
REQ = {
    "vbias": (0.2, 1.2),          # V
    "ibias_ua": (0.2, 20.0),      # uA
    "standby_ratio": 0.05,        # standby current / active current, at most
    "pw_frac": 0.75,              # clk_p width / push width, at most (M6 ends the pulse)
    "threshold_ua": (1.0, NOMINAL_UA / 2),
    "setup_ps": 0.0,              # setup of D, worst edge, at most (a pulsed flip-flop: D may arrive until the push)
    "hold_of_clk2q": 1.0,         # hold of D, worst edge, at most this times the smaller CLK-to-Q (no race on one push)
}


def pulse(t0, amp_ua, sign=1):
    a = sign * amp_ua * 1e-6
    return [t0, 0, t0 + EDGE_NS, a, t0 + EDGE_NS + PUSH_NS, a, t0 + 2 * EDGE_NS + PUSH_NS, 0]


def pwl(points):
    return "PWL(" + " ".join(f"{p}n" if i % 2 == 0 else f"{p}" for i, p in enumerate(points)) + ")"


def header(corner, netdir):
    lib, temp, vdd = funcsim.CORNERS[corner]
    return lib, temp, vdd, [f"* cmpffe {corner}", f".lib {funcsim.LIB} {lib}", f".temp {temp}",
                            f".include {os.path.abspath(os.path.join(netdir, FF + '.spice'))}",
                            f".include {os.path.abspath(os.path.join(netdir, BIAS + '.spice'))}",
                            f"Vdd vdd 0 {vdd}", f"Vff vddff 0 {vdd}", f"Vbias vddb 0 {vdd}",
                            "Xb vb 0 0 vddb vddb cf__cmbias_1",
                            "Xf in d enb q vb 0 vddff cf__cmpffe_1",
                            f"Cq q 0 {LOAD_F}"]


def run(deck, work, tag):
    """One ngspice run in a job slot shared with make (flow/jobslots.py), in its own folder
    work/tag (ngspice writes fixed-name files such as bsim4v5.out into its working folder)."""
    rd = os.path.join(work, tag)
    os.makedirs(rd, exist_ok=True)
    cir = os.path.join(rd, tag + ".cir")
    open(cir, "w").write("\n".join(deck) + "\n")
    r = jobslots.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=rd, env=jobslots.ngspice_env())
    out = r.stdout + r.stderr
    open(os.path.join(rd, tag + ".log"), "w").write(out)
    vals = {}
    for m in re.finditer(r"^RES (\w+) (\S+)", out, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def input_diodes(netdir):
    """The fingers of M1 and M2: devices of the flip-flop with gate and one side on I_IN (the
    circuit schematic's XM1_k/XM2_k or an extraction's X<n>), as (instance, model) in lower case."""
    out, inside = [], False
    for line in open(os.path.join(netdir, FF + ".spice")):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1] == FF
            ports = w[2:]
        elif w[0].lower().startswith(".ends"):
            inside = False
        elif inside and w[0][0] in "Xx" and len(w) > 5:
            d, g, s = w[1:4]
            pin = ports[0]  # I_IN
            if g == pin and pin in (d, s):
                out.append((w[0].lower(), w[5].lower()))
    if not out:
        sys.exit(f"{netdir}: no input diode (gate and drain on I_IN) in {FF}")
    return out


# What each check needs simulated: op (operating point and AC), thr (threshold bisection),
# cq (nominal pushes), sh (setup/hold bisections), fn (the event sequence).
NEEDS = {"bias": "op", "standby": "op", "zin": "op", "threshold": "thr", "pulse": "cq", "clk2q": "cq",
         "setup_hold": "sh", "function": "fn", "lib_constraints": "lc", "q_transition": "tr", "pin_cap": "cap"}


def measure(corner, netdir, work, parts=("op", "thr", "cq")):
    lib, temp, vdd, h = header(corner, netdir)
    # the storage cell written to Q = 1 (SB low) before an operating point (and the threshold
    # bench's start, where the push then writes D = 0): started from nothing the solver may land
    # on the latch's metastable point, a crowbar current no held state draws
    nodeset = f".nodeset {storage_ic(vdd, 1)}"
    state = lambda tag: [f"echo RES vq_{tag} $&v(q)", f"echo RES vsb_{tag} $&v(xf.SB)"]
    res = {}
    # 1. operating point: bias, static currents, gm for Zin, and AC Zin
    d = h + ["Vd d 0 0", "Ven enb 0 0", "Iin 0 in DC 0 AC 1", nodeset, ".control", "set num_threads=1", "op", *state("on"),
             "echo RES vbias $&v(vb)", "echo RES ibias $&i(Vbias)", "echo RES iff_on $&i(Vff)",
             "let gm = " + " + ".join(f"@m.xf.{n}.m{m}[gm]" for n, m in input_diodes(netdir)),
             "let zc = 1/gm", "echo RES zcalc $&zc", "echo RES vin $&v(in)", "echo RES vb_node $&v(xf.b)",
             "ac lin 1 1e6 1e6", "let z0 = mag(v(in))", "echo RES zin $&z0",
             "alter Ven dc = " + str(vdd), "op", *state("off"), "echo RES iff_off $&i(Vff)", "quit", ".endc", ".end"]
    if "op" in parts:
        r = run(d, work, f"op_{corner}")
        # the static currents with the storage cell holding Q = 0 too (the Liberty's leakage states)
        d0 = h + ["Vd d 0 0", "Ven enb 0 0", "Iin 0 in DC 0", f".nodeset {storage_ic(vdd, 0)}", ".control",
                  "set num_threads=1", "op", *state("on"), "echo RES iff_on $&i(Vff)", "alter Ven dc = " + str(vdd), "op",
                  *state("off"), "echo RES iff_off $&i(Vff)", "quit", ".endc", ".end"]
        r0 = run(d0, work, f"op_q0_{corner}")
        # every operating point must hold its Q (state_held)
        for q, got in ((1, r), (0, r0)):
            for tag in ("on", "off"):
                vq, vsb = got.get(f"vq_{tag}", float("nan")), got.get(f"vsb_{tag}", float("nan"))
                if not state_held(q, vq, vsb, vdd):
                    sys.exit(f"{corner}: the operating point ({'enabled' if tag == 'on' else 'standby'}) does not hold "
                             f"Q={q}: Q {vq} V, SB {vsb} V (see {work})")
        res.update(r)
        res.update({f"{k}_q0": v for k, v in r0.items()})
    # 2. threshold: per storage state a bisection on the push amplitude (threshold_deck)
    if "thr" in parts:
        for st in THR_STATES:
            r = run(threshold_deck(h, vdd, st), work, f"thr_{st}_{corner}")
            res.update({f"{k}_{st}": v for k, v in r.items()})
            res[f"threshold_{st}"] = bisected(r, "threshold")
        res["threshold"] = max((res.get(f"threshold_{st}", float("nan")) for st in THR_STATES), default=float("nan"))
    # 3. nominal push: clk_p width, CLK-to-Q rise (D=1) and fall (D=0), energy per event
    half = 1.0 + EDGE_NS / 2
    for tag, dval, q0 in () if "cq" not in parts else (("r", vdd, 0), ("f", 0, 1)):
        d = h + [f"Vd d 0 {dval}", "Ven enb 0 0", f"Iin 0 in {pwl(pulse(1.0, NOMINAL_UA))}", f".ic {storage_ic(vdd, q0)}",
                 ".control", "set num_threads=1", "tran 2p 4n",
                 f"meas tran pw trig v(xf.clk_p) val={vdd / 2} rise=1 targ v(xf.clk_p) val={vdd / 2} fall=1",
                 f"meas tran cq when v(q)={vdd / 2} {'rise' if tag == 'r' else 'fall'}=1",
                 "meas tran qe integ i(Vff) from=0.5e-9 to=3.5e-9", "meas tran ql integ i(Vff) from=0.1e-9 to=0.9e-9",
                 f"let cqd = cq - {half}e-9", f"let en = -(qe - ql * 3.75) * {vdd}",
                 f"echo RES pw_{tag} $&pw", f"echo RES cq_{tag} $&cqd", "echo RES e_" + tag + " $&en", "quit", ".endc", ".end"]
        res.update(run(d, work, f"cq{tag}_{corner}"))
    return res, vdd


# The push threshold (cells/cmpffe/DESIGN.md, Stated requirements), per storage state: the least
# push amplitude at which the push fires clk_p through 50 % of VDD and writes D into the storage
# cell (Q at D's rail and SB at the other, each within 10 % of VDD, THR_READ_NS after the push's
# leading edge). A push meets the cell in either state, so the figure judged is the larger of the
# two (and its lower bound the smaller). clk_p's own peak is no criterion: between the threshold
# and twice the nominal push it peaks at 0.84..0.96 of VDD, by state and corner, whatever the push.
# state: (its words, Q before the push, D) -- the push writes D
THR_STATES = {
    "w0": ("writing 0 (Q = 1, D = 0)", 1, 0),
    "w1": ("writing 1 (Q = 0, D = 1)", 0, 1),
}
THR_READ_NS = 5.0      # Q and SB read this long after the push's leading edge (ss nominal CLK-to-Q 1.5 ns)
THR_LEVEL = 0.5        # clk_p must cross this fraction of VDD (a logic level, not its peak)
THR_WRITTEN = 0.1      # Q and SB within this fraction of VDD of their rails: written
# amplitudes above the threshold at which the push must also write (the bisection assumes that every
# push past the threshold writes): these multiples of the threshold, then the nominal push and twice it
THR_ABOVE = (1.05, 1.5)


def storage_ic(vdd, q):
    """The storage cell holding Q = q (SB the complement), for .ic or .nodeset."""
    return f"v(xf.SB)={0 if q else vdd} v(xf.S)={vdd if q else 0} v(q)={vdd if q else 0}"


def state_held(q, vq, vsb, vdd):
    """The storage cell holds Q = q: Q and SB each within THR_WRITTEN of VDD of their rails (SB = !Q)."""
    return abs(vq - q * vdd) <= THR_WRITTEN * vdd and abs(vsb - (1 - q) * vdd) <= THR_WRITTEN * vdd


def push_test(vdd, dv, level=None, written=True):
    """The threshold bench's verdict on one push, as ngspice control lines: `ok` 1 when clk_p's peak
    `mx` crosses `level` (default THR_LEVEL) of VDD and (with `written`) Q `qe` and SB `sbe`, read
    THR_READ_NS after the push, hold D = dv (state_held's bound, THR_WRITTEN). The bench runs these
    lines; flow/limits.py runs the same lines on planted values."""
    level = THR_LEVEL if level is None else level
    lo, hi = vdd * THR_WRITTEN, vdd * (1 - THR_WRITTEN)
    q_ok, sb_ok = (f"qe > {hi}", f"sbe < {lo}") if dv else (f"qe < {lo}", f"sbe > {hi}")
    inner = [f"if {q_ok}", f"if {sb_ok}", "let ok = 1", "end", "end"] if written else ["let ok = 1"]
    return ["let ok = 0", f"if mx > {level * vdd}", *inner, "end"]


def bisection(lo, hi, steps, trial, answer):
    """ngspice control lines of a bisection of `steps` steps on `mid` over lo..hi, where the lines
    `trial` set `ok` (a pass moves `hi` down to `mid`); prints RES <answer> (the passing end) and
    RES <answer>_seen_ok, <answer>_seen_fail: whether any step passed and any failed. An answer is
    a measurement only when both were seen; otherwise the bisection ran into an end of its span."""
    return [f"let lo = {lo}", f"let hi = {hi}", "let k = 0", "let seen_ok = 0", "let seen_fail = 0", f"while k < {steps}",
            "let mid = (lo + hi) / 2", *trial, "if ok", "let hi = mid", "let seen_ok = 1", "else", "let lo = mid",
            "let seen_fail = 1", "end", "destroy all", "let k = k + 1", "end",
            f"echo RES {answer} $&hi", f"echo RES {answer}_seen_ok $&seen_ok", f"echo RES {answer}_seen_fail $&seen_fail"]


def bisected(r, answer):
    """The bisection's answer from its RES values, or NaN when it ran into an end of its span."""
    if r.get(f"{answer}_seen_ok") == 1 and r.get(f"{answer}_seen_fail") == 1 and answer in r:
        return r[answer]
    return float("nan")


def threshold_deck(h, vdd, state, amps=None, level=None, written=True, init=".ic", tran_ns=None):
    """The threshold bench for one storage state: a bisection of THR_STEPS steps over
    0..2 x NOMINAL_UA (RES threshold, the passing end, with its seen flags), or with `amps` the
    verdict at each of those amplitudes (RES ok<k> 1 or 0, RES peak<k> clk_p's peak in V). A push
    passes by push_test. `init`: how the storage state is set, .ic or .nodeset; `tran_ns`: the
    transient's length (default: to the reading of Q)."""
    _, q0, dv = THR_STATES[state]
    t_read = 1.0 + THR_READ_NS
    one = ["alter @Iin[pwl] = [ 0 0 1e-9 0 $&e1 $&mid $&e2 $&mid $&e3 0 ]", f"tran 5p {tran_ns or t_read + 0.1}n",
           "meas tran mx max v(xf.clk_p)", f"meas tran qe find v(q) at={t_read}e-9", f"meas tran sbe find v(xf.SB) at={t_read}e-9",
           *push_test(vdd, dv, level, written)]
    edges = ["let e1 = " + f"{1 + EDGE_NS}e-9", f"let e2 = {1 + EDGE_NS + PUSH_NS}e-9", f"let e3 = {1 + 2 * EDGE_NS + PUSH_NS}e-9"]
    d = h + [f"Vd d 0 {dv * vdd}", "Ven enb 0 0", f"Iin 0 in {pwl(pulse(1.0, NOMINAL_UA))}", f"{init} {storage_ic(vdd, q0)}",
             ".control", "set num_threads=1", *edges]
    if amps is None:
        d += bisection(0, f"{2 * NOMINAL_UA}e-6", THR_STEPS, one, "threshold")
    else:
        for k, a in enumerate(amps):
            d += [f"let mid = {a:.6g}e-6", *one, f"echo RES ok{k} $&ok", f"echo RES peak{k} $&mx", "destroy all"]
    return d + ["quit", ".endc", ".end"]


def threshold_above(corner, netdir, work, res):
    """Each state's push at THR_ABOVE times its threshold, at the nominal push and at twice it, one
    by one: {state: [(uA, wrote)]} (a bisection's answer holds only if every larger push writes)."""
    lib, temp, vdd, h = header(corner, netdir)
    out = {}
    for st in THR_STATES:
        t = res.get(f"threshold_{st}", float("nan")) * 1e6
        if math.isnan(t):
            continue
        amps = [t * m for m in THR_ABOVE] + [NOMINAL_UA, 2 * NOMINAL_UA]
        r = run(threshold_deck(h, vdd, st, amps), work, f"thr_above_{st}_{corner}")
        out[st] = [(a, bool(r.get(f"ok{k}"))) for k, a in enumerate(amps)]
    return out


def threshold_figure(values, above=None, label="push threshold"):
    """The design figure `threshold` from each state's threshold (uA, {state: value}): met when every
    state's threshold lies within REQ threshold_ua and every push tried above it wrote; measured is
    the larger (the smaller when it is under the lower bound). As (check, figure, met, target,
    measured or None, detail); the detail names each state, and each one out of bounds."""
    lo, hi = REQ["threshold_ua"]
    target = f"{lo:g}..{hi:g} uA"
    vals = {st: values.get(st, float("nan")) for st in THR_STATES}
    words = "; ".join(f"{THR_STATES[st][0]} {v:.1f} uA" for st, v in vals.items())
    unmeasured = [THR_STATES[st][0] for st, v in vals.items() if math.isnan(v)]
    if unmeasured:
        return ("threshold", "threshold", False, target, None,
                f"{label}: {words} ({', '.join(unmeasured)}: the bisection ends at its span, 0 or {2 * NOMINAL_UA:g} uA)")
    top, bottom = max(vals.values()), min(vals.values())
    out = [f"{THR_STATES[st][0]} {v:.1f} uA {'over' if v > hi else 'under'} the bound"
           for st, v in vals.items() if not lo <= v <= hi]
    fails = [f"{THR_STATES[st][0]} did not write at {a:.1f} uA" for st, tried in (above or {}).items() for a, ok in tried if not ok]
    measured = bottom if bottom < lo and top <= hi else top
    detail = f"{label} {measured:.1f} uA ({PUSH_NS} ns push; {words}" + ("; " + "; ".join(out + fails) if out or fails else "") + ")"
    # met: the smaller state's threshold at least the lower bound, the larger's at most the upper
    return ("threshold", "threshold", lo <= bottom and top <= hi and not fails, target, open_list.fmt(measured, "uA", ".1f"), detail)


def threshold_cases(name, corner, values):
    """The threshold judgement held to its bounds, state by state: one state just past a bound
    (0.1 uA, the bisection's step) while the other keeps its measured value must fail naming that
    state (gate d_<name>_thr <corner> <state> low|high); the state at the bound must pass
    (c_<name>_thr ...); the nominal push not writing in one state, every threshold as measured,
    must fail naming it (d_<name>_thr <corner> <state> above)."""
    lo, hi = REQ["threshold_ua"]
    judge, lines = open_list.Judge(None, name), []
    for st in THR_STATES:
        for side, bound, past in (("low", lo, lo - 0.1), ("high", hi, hi + 0.1)):
            for tag, v in (("d", past), ("c", bound)):
                gate = f"{tag}_{name}_thr {corner} {st} {side}"
                fig = threshold_figure({**values, st: v})
                line = judge.line(gate, "", *fig[2:])
                what = f"{THR_STATES[st][0]} at {v:.1f} uA, the other state as measured"
                if tag == "d":
                    ok = line.startswith("FAIL ") and f"{THR_STATES[st][0]} {v:.1f} uA {'under' if side == 'low' else 'over'}" in line
                    lines.append(f"{'PASS' if ok else 'FAIL'} {gate} {what} {'caught' if ok else 'NOT caught'}: {fig[5]}")
                else:
                    ok = line.startswith("PASS ")
                    lines.append(f"{'PASS' if ok else 'FAIL'} {gate} control, {what}: {fig[5]}")
        # the other term: a push above the threshold (the nominal one) that does not write
        gate = f"d_{name}_thr {corner} {st} above"
        fig = threshold_figure(values, {st: [(NOMINAL_UA, False)]})
        ok = not fig[2] and f"{THR_STATES[st][0]} did not write at {NOMINAL_UA:.1f} uA" in fig[5]
        lines.append(f"{'PASS' if ok else 'FAIL'} {gate} the nominal push not writing in {THR_STATES[st][0]}, thresholds as "
                     f"measured {'caught' if ok else 'NOT caught'}: {fig[5]}")
    return lines


# Setup and hold of D, each edge (the edge D makes; Liberty's rise_constraint is D rising):
# (kind, D edge): (D before its edge, D after it, Q the push must write (Q starts at the other
# level), the CLK-to-Q reference: Q rising cq_r, Q falling cq_f). Setup: D makes its edge ts before the push and the
# push must write the new D; hold: D makes its edge th after the push and the push must still
# write the old D. Either way within 10 % of the nominal CLK-to-Q and Q right at the end (the
# push-out definition: "Low-Power Clock Distribution Using a Current-Pulsed Clocked Flip-Flop",
# section IV-B).
SH_CASES = {
    ("setup", "rise"): (0, 1, 1, "cq_r"),
    ("setup", "fall"): (1, 0, 0, "cq_f"),
    ("hold", "rise"): (0, 1, 0, "cq_f"),
    ("hold", "fall"): (1, 0, 1, "cq_r"),
}
SH_SPAN_NS = (-2.0, 1.5)  # D's edge from 2 ns on the other side of the push to 1.5 ns on its side
SH_PUSH_NS = 2.0          # start of the push in the setup/hold benches
PUSHOUT = 1.10            # a push writes in time when its CLK-to-Q is under this times the nominal
CAPTURE_LEVEL = 0.5       # Q read as written on its side of this fraction of VDD at the bench's end
# The bisections' transients: truncation-error control with a 1 aC charge floor and a 10 ps step
# bound, as flow/spice/cmpffe_lib.py (cells/cmpffe/DESIGN.md, characterisation cost): on the
# extracted cell and the schematic at tt, ss and ff, 21 of the 24 bisections end on the same
# step as with `tran 2p` and the defaults, 3 one step (1.7 ps) apart, at half the CPU time.
SH_CONTROL = ["set num_threads=1", "option trtol=1 chgtol=1e-18"]
SH_TRAN = "tran 10p 5n"


def capture_test(vdd, q_end, cq_ref_s=None):
    """One setup/hold trial's verdict, as ngspice control lines: `ok` 1 when Q at the bench's end
    `qf` sits on q_end's side of CAPTURE_LEVEL of VDD and (with `cq_ref_s`) the push's CLK-to-Q `dd`
    is under PUSHOUT times cq_ref_s (the push-out definition). The benches (here and
    flow/spice/cmpffe_lib.py) run these lines; flow/limits.py runs them on planted values."""
    level = f"qf {'>' if q_end else '<'} {CAPTURE_LEVEL * vdd}"
    inner = [f"if dd < {PUSHOUT * cq_ref_s}", "let ok = 1", "end"] if cq_ref_s is not None else ["let ok = 1"]
    return ["let ok = 0", f"if {level}", *inner, "end"]


def constraint(h, vdd, work, tag, src, v0, v1, sign, q0, q_end, cq_ref_s, held, push_ns=SH_PUSH_NS):
    """One setup/hold bisection of SH_STEPS steps: the source `src` (Vd or Ven) steps from v0 to v1
    (shares of VDD) with its 50 % point `mid` before (sign -) or after (sign +) the push's, the
    other held at `held` (shares of VDD); a trial passes by capture_test (Q's end on q_end's
    side and, with cq_ref_s, CLK-to-Q within the push-out). The storage cell starts at Q = q0.
    Returns the bisected time (s), NaN when no step passed or none failed."""
    t_half = push_ns + EDGE_NS / 2
    other = "Ven enb 0" if src == "Vd" else "Vd d 0"
    node = "d" if src == "Vd" else "enb"
    trial = [f"let t0 = {t_half}e-9 {sign} mid - {EDGE_NS / 2}e-9", f"let t1 = t0 + {EDGE_NS}e-9",
             f"alter @{src}[pwl] = [ 0 {v0 * vdd} $&t0 {v0 * vdd} $&t1 {v1 * vdd} 10e-9 {v1 * vdd} ]",
             SH_TRAN, "let cq = 1", f"meas tran cq when v(q)={vdd / 2} {'rise' if q_end else 'fall'}=1",
             "meas tran qf find v(q) at=4.5e-9", f"let dd = cq - {t_half}e-9", *capture_test(vdd, q_end, cq_ref_s)]
    d = h + [f"{other} {held * vdd}", f"Iin 0 in {pwl(pulse(push_ns, NOMINAL_UA))}",
             f"{src} {node} 0 PWL(0 {v0 * vdd} 1 {v0 * vdd})", f".ic {storage_ic(vdd, q0)}", ".control", *SH_CONTROL,
             *bisection(f"{SH_SPAN_NS[0]}e-9", f"{SH_SPAN_NS[1]}e-9", SH_STEPS, trial, "t"), "quit", ".endc", ".end"]
    return bisected(run(d, work, tag), "t")


def setup_hold(corner, netdir, work, cq_ref):
    """Setup and hold of D for each edge, by a bisection of SH_STEPS steps on the time from 50 %
    of D's edge to 50 % of the push's leading edge: the smallest setup (or hold) at which the push
    writes the right Q within 10 % of the nominal CLK-to-Q. Keys setup_rise, setup_fall,
    hold_rise, hold_fall (s); NaN when no step passed or none failed (the bench
    fails at every time, or passes at a time no flip-flop can: not a measurement)."""
    lib, temp, vdd, h = header(corner, netdir)
    out = {}
    for (kind, edge), (d0, d1, q_end, ref) in SH_CASES.items():
        out[f"{kind}_{edge}"] = constraint(h, vdd, work, f"{kind}_{edge}_{corner}", "Vd", d0, d1,
                                           "-" if kind == "setup" else "+", 1 - q_end, q_end, cq_ref[ref], 0)
    return out


# The Liberty's constraints of D and EN_B measured here again in the characteriser's conditions
# (flow/spice/cmpffe_lib.py: the push at T_PUSH 1.5 ns, LOADS_PF[0] 1 fF on Q, the push-out taken
# against CLK-to-Q at that load), with the bench's own decks and finer bisection (stage dliberty
# compares each with the Liberty; the conditions are compared there too).
LIB_PUSH_NS = 1.5
LIB_LOAD_F = 1e-15
# (pin, kind, edge): (source, from, to, the other pin held at, Q before, Q after the push,
# CLK-to-Q reference of the push-out or None). D's from SH_CASES. EN_B, D held at 1 and Q = 0
# before: falling before the push (setup) must let it write 1 within the push-out, from standby at
# DC; rising after it (hold) must still let it; rising before it (setup) must block it; falling
# after it (hold) must not let it write.
LIB_CASES = {
    **{("D", kind, edge): ("Vd", d0, d1, 0, 1 - q_end, q_end, ref[-1]) for (kind, edge), (d0, d1, q_end, ref) in SH_CASES.items()},
    ("EN_B", "setup", "rise"): ("Ven", 0, 1, 1, 0, 0, None),
    ("EN_B", "setup", "fall"): ("Ven", 1, 0, 1, 0, 1, "r"),
    ("EN_B", "hold", "rise"): ("Ven", 0, 1, 1, 0, 1, "r"),
    ("EN_B", "hold", "fall"): ("Ven", 1, 0, 1, 0, 0, None),
}


def lib_constraints(corner, netdir, work, res):
    """Each of LIB_CASES bisected in the characteriser's conditions: keys lc_<pin>_<kind>_<edge>
    (s), NaN when the bisection ran into its span; the push-out against CLK-to-Q at LIB_LOAD_F
    (res cq_r0, cq_f0 from q_transitions)."""
    lib, temp, vdd, h = header(corner, netdir)
    h = [l if not l.startswith("Cq ") else f"Cq q 0 {LIB_LOAD_F}" for l in h]
    out = {}
    for (pin, kind, edge), (src, v0, v1, held, q0, q_end, ref) in LIB_CASES.items():
        cq = res.get(f"cq_{ref}0") if ref else None
        out[f"lc_{pin}_{kind}_{edge}"] = constraint(h, vdd, work, f"lc_{pin}_{kind}_{edge}_{corner}", src, v0, v1,
                                                    "-" if kind == "setup" else "+", q0, q_end, cq, held, LIB_PUSH_NS)
    return out


# Q's 20-80 % transition under the nominal push at the Liberty table's loads (F).
TR_LOADS_F = (1e-15, 10e-15, 25e-15)
TR_LOW, TR_HIGH = 0.2, 0.8   # the Liberty's slew thresholds (slew_lower/upper_threshold_pct)


def q_transitions(corner, netdir, work):
    """Q's transition, rising (D = 1 written into Q = 0) and falling, at each of TR_LOADS_F: keys
    tr_r<k>, tr_f<k> (s); and CLK-to-Q there, cq_r<k>, cq_f<k> (s)."""
    lib, temp, vdd, h = header(corner, netdir)
    out = {}
    for tag, dval, q0, way in (("r", vdd, 0, "rise"), ("f", 0, 1, "fall")):
        a, b = (TR_LOW, TR_HIGH) if way == "rise" else (TR_HIGH, TR_LOW)
        d = h + [f"Vd d 0 {dval}", "Ven enb 0 0", f"Iin 0 in {pwl(pulse(1.0, NOMINAL_UA))}", f".ic {storage_ic(vdd, q0)}",
                 ".control", "set num_threads=1"]
        for k, c in enumerate(TR_LOADS_F):
            d += [f"alter Cq = {c}", "tran 2p 6n", f"meas tran tr trig v(q) val={a * vdd} {way}=1 targ v(q) val={b * vdd} {way}=1",
                  f"meas tran cq when v(q)={vdd / 2} {way}=1", f"let cqd = cq - {1.0 + EDGE_NS / 2}e-9",
                  f"echo RES tr_{tag}{k} $&tr", f"echo RES cq_{tag}{k} $&cqd", "destroy all"]
        out.update(run(d + ["quit", ".endc", ".end"], work, f"tr_{tag}_{corner}"))
    return out


CAP_NS = 1.5   # a pin's charge is integrated over its edge and this long after it


def pin_caps(corner, netdir, work):
    """D's and EN_B's capacitance by charge: the charge their source delivers over a rising edge
    of EDGE_NS and CAP_NS after it, over VDD, with no push (keys cap_d, cap_en, F). EN_B rises from
    the enabled state; D rises with the cell enabled."""
    lib, temp, vdd, h = header(corner, netdir)
    out = {}
    for key, src, node, held in (("cap_d", "Vd", "d", "Ven enb 0 0"), ("cap_en", "Ven", "enb", "Vd d 0 0")):
        t1 = 1.0 + EDGE_NS
        d = h + [held, f"{src} {node} 0 PWL(0 0 1e-9 0 {t1}e-9 {vdd} 10e-9 {vdd})", "Iin 0 in DC 0",
                 f".ic {storage_ic(vdd, 0)}", ".control", "set num_threads=1", f"tran 2p {t1 + CAP_NS + 0.1}n",
                 f"meas tran qc integ i({src}) from=0.9e-9 to={t1 + CAP_NS}e-9", f"let c = -qc / {vdd}",
                 f"echo RES {key} $&c", "quit", ".endc", ".end"]
        out.update(run(d, work, f"{key}_{corner}"))
    return out


def sh_limit(kind, res):
    """The stated limit of setup or hold (ps; DESIGN.md, stated requirements): setup at most
    REQ setup_ps; hold at most the smaller of the cell's CLK-to-Q rise and fall at the bench's load
    (NaN when a CLK-to-Q is missing)."""
    if kind == "setup":
        return REQ["setup_ps"]
    r, f = res.get("cq_r", float("nan")), res.get("cq_f", float("nan"))
    return float("nan") if math.isnan(r) or math.isnan(f) else REQ["hold_of_clk2q"] * min(r, f) * 1e12


def sh_worst(kind, res):
    """(worst ps, its D edge, the other edge, its ps) of setup or hold; worst NaN when an edge
    was not measured."""
    r, f = (res.get(f"{kind}_{e}", float("nan")) * 1e12 for e in ("rise", "fall"))
    if math.isnan(r) or math.isnan(f):
        return float("nan"), "?", "rising/falling", float("nan")
    return (r, "rising", "falling", f) if r >= f else (f, "falling", "rising", r)


def sh_figure(kind, res, limit_ps, spec=".0f"):
    """The design figure `setup` or `hold`: the worse of D's two edges against limit_ps, as
    (check, figure, met, target, measured or None, detail)."""
    worst, edge, other, oval = sh_worst(kind, res)
    detail = f"{format(worst, spec)} ps at D {edge} (D {other} {format(oval, spec)} ps)"
    if kind == "hold":
        qe = "rising" if res.get("cq_r", 0) <= res.get("cq_f", 0) else "falling"
        detail += f", the smaller CLK-to-Q {format(sh_limit('hold', res), spec)} ps (Q {qe})"
    measured = None if math.isnan(limit_ps) else open_list.fmt(worst, "ps", spec)
    return ("setup_hold", kind, worst <= limit_ps, f"<= {format(limit_ps, spec)} ps", measured, detail)


def limit_cases(name, corner, res):
    """The setup and hold judgement held to its limit: the limit 1 ps below the measured worst
    edge must fail as a missed target (gate d_<name>_limit <corner> <kind>), the limit at the
    measured value must pass (c_<name>_limit ...); judged by open_list.Judge with no list read,
    as the stated limit is."""
    judge, lines = open_list.Judge(None, name), []
    for kind in ("setup", "hold"):
        worst = sh_worst(kind, res)[0]
        for tag, limit, how in (("d", worst - 1.0, "1 ps below the measured value"), ("c", worst, "at the measured value")):
            gate = f"{tag}_{name}_limit {corner} {kind}"
            fig = sh_figure(kind, res, limit, ".1f")
            line = judge.line(f"{tag}_{name}_limit", f"{corner} {kind}", *fig[2:])
            why = line.split(fig[5], 1)[-1].lstrip(": ")
            if tag == "d":
                ok = line.startswith("FAIL ") and " missed (" in line
                lines.append(f"{'PASS' if ok else 'FAIL'} {gate} limit {how} {'caught' if ok else 'NOT caught'}: {fig[5]}: {why}")
            else:
                ok = line.startswith("PASS ")
                lines.append(f"{'PASS' if ok else 'FAIL'} {gate} control, limit {how}: {fig[5]} {why}")
    return lines


def function(corner, netdir, models, work):
    """A D/EN_B sequence with pushes and pulls; Q after each event against the Verilog model."""
    lib, temp, vdd, h = header(corner, netdir)
    # events: (D, EN_B, kind) with kind push|pull|none, one every 3 ns
    ev = [(1, 0, "push"), (0, 0, "pull"), (0, 0, "push"), (1, 1, "push"), (1, 1, "pull"), (1, 0, "none"),
          (1, 0, "push"), (0, 1, "push"), (0, 0, "pull"), (0, 0, "push"), (1, 0, "push"), (1, 1, "push")]
    step = 3.0
    # the model: I_IN rises on a push
    tb = os.path.join(work, f"cmpffe_tb_{corner}.v")
    lines = ["`timescale 1ns/1ps", "module tb; reg I_IN=0, D=0, EN_B=0; wire Q;", "cf__cmpffe_1 dut(.I_IN(I_IN), .D(D), .EN_B(EN_B), .Q(Q));", "initial begin"]
    for dv, en, kind in ev:
        lines.append(f"  D = {dv}; EN_B = {en}; #1;")
        lines.append(f"  I_IN = {1 if kind == 'push' else 0}; #1; I_IN = 0; #1;")
        lines.append('  $display("%b", Q);')
    lines += ["  $finish;", "end", "endmodule"]
    open(tb, "w").write("\n".join(lines) + "\n")
    exe = os.path.join(work, f"cmpffe_tb_{corner}.vvp")
    jobslots.run(["iverilog", "-o", exe, tb, os.path.join(models, FF + ".v")], check=True)
    want = [l.strip() for l in jobslots.run(["vvp", "-n", exe], capture_output=True, text=True, check=True).stdout.splitlines() if l.strip() in ("0", "1", "x")]
    dp, ep, ip = [0, 0], [0, 0], [0, 0]
    for k, (dv, en, kind) in enumerate(ev):
        t = k * step
        dp += [t + 0.01, dv * vdd, t + 0.06, dv * vdd]
        ep += [t + 0.01, en * vdd, t + 0.06, en * vdd]
        if kind != "none":
            ip += pulse(t + 1.0, NOMINAL_UA, 1 if kind == "push" else -1)
    def stairs(pts):
        # PWL that holds each value: previous value until the new one ramps in
        out = [0, pts[1]]
        cur = pts[1]
        for i in range(2, len(pts), 4):
            t0, v0, t1, v1 = pts[i], pts[i + 1], pts[i + 2], pts[i + 3]
            out += [t0, cur, t1, v1]
            cur = v1
        return out
    d = h + [f"Vd d 0 {pwl(stairs(dp))}", f"Ven enb 0 {pwl(stairs(ep))}", f"Iin 0 in {pwl(ip)}", f".ic v(xf.SB)={vdd} v(xf.S)=0 v(q)=0",
             ".control", "set num_threads=1", f"tran 5p {len(ev) * step}n 0 50p"]
    for k in range(len(ev)):
        d.append(f"meas tran q{k} find v(q) at={(k + 1) * step - 0.1}e-9")
        d.append(f"echo RES q{k} $&q{k}")
    d += ["quit", ".endc", ".end"]
    r = run(d, work, f"func_{corner}")
    got = ["?" if r.get(f"q{k}") is None else funcsim.level(r[f"q{k}"], vdd) for k in range(len(ev))]
    return want, got


def ports_of(path, cell):
    m = re.search(r"^\.subckt\s+" + cell + r"\s+(.*)$", open(path).read(), re.M | re.I)
    if not m:
        sys.exit(f"{path}: no .subckt {cell}")
    return m.group(1).split()


def with_ff(netdir, ff_file, out):
    """The flip-flop from `ff_file` (its Magic extraction) with its ports put in the schematic's
    order; its inner nets keep their names (the layout labels them), so the benches' probes
    (xf.clk_p, xf.SB, ...) reach the extracted nodes."""
    order = ports_of(os.path.join(netdir, FF + ".spice"), FF)
    ports = ports_of(ff_file, FF)
    if sorted(ports) != sorted(order):
        sys.exit(f"{ff_file}: ports {ports}, the schematic has {order}")
    text = re.sub(r"^(\.subckt\s+" + FF + r"\s+).*$", lambda m: m.group(1) + " ".join(order),
                  open(ff_file).read(), count=1, flags=re.M | re.I)
    for n in ("clk_p", "clk_pb", "SB", "S", "B"):
        if not re.search(r"\s" + n + r"(\s|$)", text, re.M):
            sys.exit(f"{ff_file}: inner net {n} not named (the layout labels it)")
    open(os.path.join(out, FF + ".spice"), "w").write(text)


def with_bias(netdir, bias_file, out, ff_file=None):
    """A netlist folder with the flip-flop from `netdir` (or `ff_file`) and the bias cell from
    `bias_file`, wrapped so its ports read as the schematic's (an extraction orders them its own
    way)."""
    os.makedirs(out, exist_ok=True)
    if ff_file:
        with_ff(netdir, ff_file, out)
    else:
        ff = open(os.path.join(netdir, FF + ".spice")).read()
        open(os.path.join(out, FF + ".spice"), "w").write(ff)
    order = next(l.split()[2:] for l in open(os.path.join(netdir, BIAS + ".spice")) if l.lower().startswith(".subckt"))
    text = open(bias_file).read()
    m = re.search(r"^\.subckt\s+" + BIAS + r"\s+(.*)$", text, re.M | re.I)
    if not m:
        sys.exit(f"{bias_file}: no .subckt {BIAS}")
    ports = m.group(1).split()
    if sorted(ports) != sorted(order):
        sys.exit(f"{bias_file}: ports {ports}, the schematic has {order}")
    inner = re.sub(r"^(\.subckt\s+)" + BIAS + r"\b", r"\g<1>" + BIAS + "_x", text, flags=re.M | re.I)
    inner = re.sub(r"^(\.ends\s+)" + BIAS + r"\b", r"\g<1>" + BIAS + "_x", inner, flags=re.M | re.I)
    wrap = [inner, f".subckt {BIAS} {' '.join(order)}", f"Xe {' '.join(ports)} {BIAS}_x", f".ends {BIAS}"]
    open(os.path.join(out, BIAS + ".spice"), "w").write("\n".join(wrap) + "\n")
    return out


# The design figures and sign-off results of one corner, each from the measurements `res` of
# `measure` (and setup_hold) alone: pure functions, so that flow/limits.py can hold every limit
# in place with planted values (spec/limits.toml).
FIGURES = ("vbias", "ibias", "standby", "threshold", "pulse", "setup", "hold")
SIGNOFF = ("clk2q", "zin", "function", "lib_constraints", "q_transition", "pin_cap")


def figure(kind, res):
    """The design figure `kind`: (check, figure, met, target, measured `N unit` or None, detail)."""
    g = lambda k: res.get(k, float("nan"))
    if kind == "vbias":
        vb, (lo, hi) = g("vbias"), REQ["vbias"]
        return ("bias", "vbias", lo <= vb <= hi, f"{lo:g}..{hi:g} V", open_list.fmt(vb, "V", ".3f"), f"VBIAS {vb:.3f} V")
    if kind == "ibias":
        ib, (lo, hi) = -g("ibias") * 1e6, REQ["ibias_ua"]
        return ("bias", "ibias", lo <= ib <= hi, f"{lo:g}..{hi:g} uA", open_list.fmt(ib, "uA", ".2f"), f"bias current {ib:.4g} uA")
    if kind == "standby":
        # the larger standby current over the stored Q against the smaller active one (each state
        # printed to 4 digits: stage dliberty compares the Liberty's leakage with them)
        on, off = min(-g("iff_on"), -g("iff_on_q0")), max(-g("iff_off"), -g("iff_off_q0"))
        ratio = 100 * off / on if on > 0 else float("nan")
        each = "; ".join(f"Q = {q}: standby {-g('iff_off' + k) * 1e9:.4g} nA, active {-g('iff_on' + k) * 1e6:.4g} uA"
                         for q, k in ((1, ""), (0, "_q0")))
        return ("standby", "standby", ratio <= 100 * REQ["standby_ratio"], f"<= {100 * REQ['standby_ratio']:g} %",
                open_list.fmt(ratio, "%", ".2g"), f"standby {off * 1e9:.2f} nA of active {on * 1e6:.2f} uA ({ratio:.2g} %; {each})")
    if kind == "threshold":
        return threshold_figure({st: g(f"threshold_{st}") * 1e6 for st in THR_STATES}, res.get("_above"))
    if kind == "pulse":
        pw, bound = g("pw_r") * 1e12, REQ["pw_frac"] * PUSH_NS * 1000
        return ("pulse", "pulse", 0 < pw <= bound, f"<= {bound:g} ps", open_list.fmt(pw, "ps", ".0f") if pw > 0 else None,
                f"clk_p width {pw:.0f} ps at {NOMINAL_UA:.0f} uA")
    if kind in ("setup", "hold"):
        return sh_figure(kind, res, sh_limit(kind, res))
    raise ValueError(f"no design figure {kind}")


def signoff(kind, res, want=(), got=()):
    """The sign-off result `kind`: (name, passed, detail)."""
    g = lambda k: res.get(k, float("nan"))
    if kind == "clk2q":
        return ("clk2q", g("cq_r") > 0 and g("cq_f") > 0, f"CLK-to-Q rise {g('cq_r') * 1e12:.0f} ps, fall {g('cq_f') * 1e12:.0f} ps; "
                f"energy per push, Q rising {g('e_r') * 1e15:.2f} fJ, Q falling {g('e_f') * 1e15:.2f} fJ")
    if kind == "zin":
        z, zc = g("zin"), g("zcalc")
        return ("zin", abs(z - zc) <= ZIN_TOL * zc, f"Zin {z / 1e3:.2f} kOhm (AC) vs 1/(gm1+gm2) {zc / 1e3:.2f} kOhm")
    if kind == "function":
        want, got = list(want), list(got)
        return ("function", want == got and len(want) > 0, f"Q over {len(want)} events: model {''.join(want)}, circuit {''.join(got)}")
    if kind == "lib_constraints":
        # measurements for stage dliberty (the Liberty's setup and hold against them), each bisected
        v = {k: g(k) * 1e12 for k in (f"lc_{p}_{kk}_{e}" for p, kk, e in LIB_CASES)}
        words = "; ".join(f"{p} {kk} rise {v[f'lc_{p}_{kk}_rise']:.1f} ps, fall {v[f'lc_{p}_{kk}_fall']:.1f} ps"
                          for p, kk in (("D", "setup"), ("D", "hold"), ("EN_B", "setup"), ("EN_B", "hold")))
        return ("lib_constraints", not any(math.isnan(x) for x in v.values()),
                f"in the characteriser's conditions (push at {LIB_PUSH_NS:g} ns, {LIB_LOAD_F * 1e15:g} fF): {words}")
    if kind == "q_transition":
        loads = "/".join(f"{c * 1e15:g}" for c in TR_LOADS_F)
        each = {t: [g(f"tr_{t}{k}") * 1e9 for k in range(len(TR_LOADS_F))] for t in ("r", "f")}
        ok = all(x > 0 for xs in each.values() for x in xs)
        return ("q_transition", ok, f"Q transition rise {'/'.join(f'{x:.4f}' for x in each['r'])} ns, "
                f"fall {'/'.join(f'{x:.4f}' for x in each['f'])} ns at {loads} fF")
    if kind == "pin_cap":
        cd, ce = g("cap_d") * 1e15, g("cap_en") * 1e15
        return ("pin_cap", cd > 0 and ce > 0, f"by charge: D {cd:.3f} fF, EN_B {ce:.3f} fF")
    raise ValueError(f"no sign-off result {kind}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", default=None)
    ap.add_argument("--name", default="cmpffe")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--work", default=None)
    ap.add_argument("--expect-fail", default="",
                    help="a damaged copy: the checks (function, pulse) one of which must report the damage, per corner")
    ap.add_argument("--caught-at", default="",
                    help="with --expect-fail: the corners the damage must be caught at; at the others its figures "
                         "must stay within bounds (default: every corner)")
    ap.add_argument("--open-list", default=None, help="OPEN.md: the design figures listed as not met yet")
    ap.add_argument("--bias-netlist", default=None,
                    help="the bias cell from this netlist (e.g. its Magic extraction) instead of --netlists")
    ap.add_argument("--limit-cases", action="store_true",
                    help="also judge setup and hold with the limit 1 ps below the measured value (d_<name>_limit, must "
                         "fail) and at it (c_<name>_limit, must pass)")
    ap.add_argument("--checks", default="",
                    help="only these checks (and only the simulations they need), e.g. function,pulse")
    ap.add_argument("--ff-netlist", default=None,
                    help="the flip-flop from this netlist (its Magic extraction) instead of --netlists")
    a = ap.parse_args()
    work = os.path.abspath(a.work or os.path.dirname(os.path.abspath(a.out)))
    os.makedirs(work, exist_ok=True)
    a.source = a.netlists
    if a.ff_netlist and not a.bias_netlist:
        sys.exit("--ff-netlist needs --bias-netlist")
    if a.bias_netlist:
        a.netlists = with_bias(a.netlists, a.bias_netlist, os.path.join(work, "nets"), a.ff_netlist)
    corners = a.corners.split(",")

    wanted = a.checks.split(",") if a.checks else list(NEEDS)
    if any(w not in NEEDS for w in wanted):
        sys.exit(f"--checks: one of {sorted(NEEDS)}, not {a.checks}")
    parts = {NEEDS[w] for w in wanted} | ({"cq"} if "setup_hold" in wanted else set()) | \
        ({"tr"} if "lib_constraints" in wanted else set())

    def one(c):
        res, vdd = measure(c, a.netlists, work, parts)
        if "thr" in parts:
            res["_above"] = threshold_above(c, a.netlists, work, res)
        if "sh" in parts and "cq_r" in res and "cq_f" in res:
            res.update(setup_hold(c, a.netlists, work, res))
        if "tr" in parts:
            res.update(q_transitions(c, a.netlists, work))
        if "lc" in parts:
            res.update(lib_constraints(c, a.netlists, work, res))
        if "cap" in parts:
            res.update(pin_caps(c, a.netlists, work))
        want, got = function(c, a.netlists, a.models, work) if "fn" in parts else ([], [])
        return res, vdd, want, got

    # a thread per corner, each in a job slot shared with make: make -jN bounds them
    allres = dict(zip(corners, jobslots.map(one, corners)))
    judge = open_list.Judge(a.open_list, a.name) if not a.expect_fail else None
    catchers = [x for x in a.expect_fail.split(",") if x]
    if any(x not in ("function", "pulse", "threshold") for x in catchers) or any(x not in wanted for x in catchers):
        sys.exit(f"--expect-fail {a.expect_fail}: function, pulse and/or threshold, among --checks")
    caught_at = a.caught_at.split(",") if a.caught_at else corners
    if any(x not in corners for x in caught_at):
        sys.exit(f"--caught-at {a.caught_at}: corners among --corners {a.corners}")
    lines, unmet = [], []
    for c in corners:
        res, vdd, want, got = allres[c]
        g = lambda k: res.get(k, float("nan"))
        figs = [f for f in (figure(k, res) for k in FIGURES) if f[0] in wanted]
        checks = [signoff(k, res, want, got) for k in SIGNOFF if k in wanted]
        pw, bound = g("pw_r") * 1e12, REQ["pw_frac"] * PUSH_NS * 1000
        if catchers:
            # caught only for the reason the damage should show: the whole sequence simulated
            # and differing from the model, or a measured pulse over the bound
            why = []
            if "function" in catchers and want and len(got) == len(want) and "?" not in got and got != want:
                diff = [str(k + 1) for k, (w, o) in enumerate(zip(want, got)) if w != o]
                why.append(f"function (Q differs from the model at events {','.join(diff)}: model {''.join(want)}, circuit {''.join(got)})")
            if "pulse" in catchers and pw > bound:
                why.append(f"pulse (clk_p width {pw:.0f} ps > {bound:g} ps)")
            tf = next((f for f in figs if f[1] == "threshold"), None)
            out_of = [w for w, _, _ in THR_STATES.values() if re.search(re.escape(w) + r" \S+ uA (over|under) the bound", tf[5])] if tf else []
            if "threshold" in catchers and not tf[2] and tf[4] is not None and out_of:
                why.append(f"threshold ({', '.join(out_of)} out of bounds: {tf[5]})")
            seen = "; ".join([f"{f[5]}" for f in figs] + [d for _, _, d in checks])
            if c not in caught_at:
                # a corner the damage is not planted at: its figures stay within their bounds
                held = all(f[2] for f in figs if f[1] in catchers) and all(ok for n, ok, _ in checks if n in catchers)
                lines.append(f"{'PASS' if held else 'FAIL'} {a.name} {c} damage planted at {','.join(caught_at)} only: "
                             f"{'within bounds here' if held else 'out of bounds here too'}: {seen}")
            else:
                lines.append(f"PASS {a.name} {c} damage caught by {'; '.join(why)}" if why
                             else f"FAIL {a.name} {c} damage NOT caught by {', '.join(catchers)}: {seen}")
        else:
            for _, fig, met, target, measured, detail in figs:
                line = judge.line(a.name, f"{c} {fig}", met, target, measured, detail)
                lines.append(line)
                if not met:
                    unmet.append(f"{c} {fig} {detail} (target {target})")
            for name, ok, detail in checks:
                lines.append(f"{'PASS' if ok else 'FAIL'} {a.name} {c} {name} {detail}")
                if not ok:
                    unmet.append(f"{c} {name} {detail}")
            if a.limit_cases and "setup_hold" in wanted:
                lines += limit_cases(a.name, c, res)
            if a.limit_cases and "threshold" in wanted:
                lines += threshold_cases(a.name, c, {st: g(f"threshold_{st}") * 1e6 for st in THR_STATES})
    if judge:
        lines += judge.leftover(a.name)
    for c in corners:
        res = allres[c][0]
        g = lambda k: res.get(k, float("nan"))
        res["_energy"] = (g("e_r") + g("e_f")) / 2
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if a.report:
        rep = ["# CMPFFE measurements", "",
               "Regenerated by `make check` (flow/spice/cmpffe.py): the flip-flop from "
               + (f"`{a.ff_netlist}` (its layout, Magic-extracted with parasitic capacitance)" if a.ff_netlist else f"`{a.source}` (the circuit schematic)")
               + "; the bias cell from "
               + (f"`{a.bias_netlist}` (its layout, Magic-extracted with parasitic capacitance)." if a.bias_netlist else f"`{a.source}`."),
               f"Push/pull current pulses of {PUSH_NS} ns with {EDGE_NS} ns edges, nominal {NOMINAL_UA:.0f} uA, 5 fF on Q.",
               f"The push threshold, in each storage state (writing 0: Q = 1, D = 0; writing 1: Q = 0, D = 1): the least push that"
               f" fires clk_p through {THR_LEVEL * 100:.0f} % of VDD and writes D (Q and SB within {THR_WRITTEN * 100:.0f} % of VDD of"
               f" their rails {THR_READ_NS:g} ns after the push's leading edge); the requirement is judged on the larger, and pushes at"
               f" {' and '.join(f'{m:g}' for m in THR_ABOVE)} times each threshold, at the nominal push and at twice it must write too.",
               f"Bisections bounded by count: threshold {THR_STEPS} steps over 0-{2 * NOMINAL_UA:.0f} uA, setup/hold {SH_STEPS} steps over "
               f"{SH_SPAN_NS[1] - SH_SPAN_NS[0]:g} ns ({(SH_SPAN_NS[1] - SH_SPAN_NS[0]) * 1000 / 2 ** SH_STEPS:.1f} ps).",
               "Bias from cf__cmbias_1 at every corner. Setup and hold of D, simulated here for each edge D makes (rise: D rising,"
               " Liberty's rise_constraint), from 50 % of D's edge to 50 % of the push's leading edge: the smallest time at which"
               " the push still writes the right Q within 10 % of the nominal CLK-to-Q (push-out; Q rising against CLK-to-Q rise,"
               " falling against fall). Limits (cells/cmpffe/DESIGN.md): setup at most 0 ps, hold at most the smaller CLK-to-Q.", "",
               "| corner | VBIAS V / uA | active uA | standby nA | threshold uA writing 0 / 1 | clk_p ps | CLK-Q rise/fall ps | setup ps D rise/fall | hold ps D rise/fall | Zin kOhm (AC / 1/gm) | energy fJ |",
               "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in corners:
            res = allres[c][0]
            g = lambda k: res.get(k, float("nan"))
            sh = {k: (f"{g(k + '_rise') * 1e12:.0f}/{g(k + '_fall') * 1e12:.0f}" if k + "_rise" in res else "not run") for k in ("setup", "hold")}
            rep.append(f"| {c} | {g('vbias'):.3f} / {-g('ibias') * 1e6:.2f} | {-g('iff_on') * 1e6:.2f} | {-g('iff_off') * 1e9:.2f} | "
                       f"{g('threshold_w0') * 1e6:.1f} / {g('threshold_w1') * 1e6:.1f} | {g('pw_r') * 1e12:.0f} | {g('cq_r') * 1e12:.0f}/{g('cq_f') * 1e12:.0f} | "
                       f"{sh['setup']} | {sh['hold']} | {g('zin') / 1e3:.2f} / {g('zcalc') / 1e3:.2f} | {res['_energy'] * 1e15:.1f} |")
        listed = [" ".join(l.split()[2:4]) + ": " + l.split(": ", 1)[1] for l in lines if l.startswith(f"PASS {a.name} ") and " listed in " in l]
        rep += ["", "Stated requirements (cells/cmpffe/DESIGN.md): "
                + ("all met at every corner." if not unmet else "not met: " + "; ".join(unmet) + ".")
                + (" Listed in OPEN.md: " + "; ".join(listed) + "." if listed else "")]
        rep += ["", "Beside the kit: `sky130_fd_sc_hd__dfxtp_1` is 20.02 um2 with CLK->Q 0.316/0.302 ns (tt, 0.05 ns slew, 5 fF).",
                "Paper (\"Low-Power Clock Distribution Using a Current-Pulsed Clocked Flip-Flop\", 45 nm, context only):"
                " a +-2.3 uA, 70 ps input pulse for the least CLK-to-Q (Section III-A); clk_p fires from 1.5 uA (Fig. 5)."]
        open(a.report, "w").write("\n".join(rep) + "\n")


if __name__ == "__main__":
    sys.exit(main())
