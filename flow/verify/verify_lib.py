#!/usr/bin/env python3
"""A Liberty verifier independent of the characteriser (design note: flow/verify/README.md).

For every cell of LIB (single-height, extracted netlists with parasitics), at seeded table entries
(per arc: one inner entry, one table corner; the seed is printed), it simulates in decks of its own
(one model load per run, each measurement a transient of its own from a settled DC state) and
measures the waveforms itself (crossings and charge integrals in Python, from ngspice's binary raw
files), then compares with the Liberty:
  delay        cell_rise / cell_fall of every combinational arc, against the worst sensitising
               state (an arc with `when`: the worst state it names)
  transition   rise_transition / fall_transition of the same arcs
  tristate     three_state_enable / three_state_disable cell_rise / cell_fall (enable also its
               transitions; disable transitions must be the scalar 0 of cells/mux/DESIGN.md)
  sense        timing_sense of every arc, from the output's measured direction per input edge
  capacitance  rise_capacitance / fall_capacitance of every input, from the charge the input
               source delivers on its rising / falling edge between settled states (worst
               sensitising state, from the transients at the arcs' inner entries)
  leakage      every `leakage_power` state and cell_leakage_power (their mean), each output open
  power        rise_power / fall_power of every combinational arc's internal_power group, from the
               supply current of the same transients as its delays (the most energy of its
               sensitising states), in the header's convention: supply energy over the edge less
               the leakage over that time, less C V^2 / 2 of the load
  limits       per output, max_capacitance against the load at which the worst simulated 20-80 %
               transition of its driven edges (every sensitising state, both edges, the tables'
               slowest input slew) reaches max_transition: simulated at max_capacitance less and
               more BRACKET, the load interpolated between the two, or the tables' largest load
               when it lies past them, as the Liberty header says (both sides held: TOL)
and checks that every arc the function implies is in the Liberty and every Liberty arc can happen.
Tolerances: TOL below, the one table of them.

Usage: verify_lib.py --lib LIB --corner tt_025C_1v80 --netlists DIR --work DIR --out RESULTS
          [--seed N] [--name libverify] [--cells a,b] [--detail DETAIL.json] [--cache DETAIL.json]
--cache reuses the measurements of decks byte-identical to those of an earlier run (its detail
file): a damaged copy that changes only values re-judges the same simulations.
"""
import argparse
import array
import hashlib
import itertools
import json
import math
import os
import random
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "spice"))
sys.path.insert(0, os.path.join(HERE, ".."))
import liberty  # noqa: E402  (the shared Liberty reader)
import jobslots  # noqa: E402
import kit  # noqa: E402

SEED = 20261217
# corner: (model section, temperature C, VDD)
CORNERS = {"tt_025C_1v80": ("tt", 25, 1.8), "ss_100C_1v60": ("ss", 100, 1.6), "ff_n40C_1v95": ("ff", -40, 1.95)}

# ---------------------------------------------------------------- the tolerances (one table)
# entry type: (relative, absolute) -- a Liberty value L passes against the simulated S when
# |L - S| <= rel * |S| + abs (abs in ns for times, pF for capacitance, nW for leakage).
# rel 5 % catches a factor of 2 (+100 % / -50 %); abs covers only delays near zero (slow input
# ramps, where the output moves before the input's 50 % point), 2 ps.
TOL = {
    "cell_rise": (0.05, 0.002),
    "cell_fall": (0.05, 0.002),
    "rise_transition": (0.05, 0.002),
    "fall_transition": (0.05, 0.002),
    "enable": (0.05, 0.002),
    "disable": (0.05, 0.002),
    "capacitance": (0.05, 0.0),
    "leakage": (0.05, 0.0),
    "power": (0.05, 0.0002),
    "max_capacitance": (0.05, 0.0),
}
# Internal power (rise_power / fall_power, pJ, the header's convention: the supply's energy over
# the output edge less the leakage over that time, less C V^2 / 2 of the load) is judged against
# the supply energy of the edge: |L - S| <= rel * (|S| + C V^2 / 2) + abs. An entry crosses zero
# (a falling output's, once the load's C V^2 / 2 exceeds what the cell draws), where a share of
# the entry itself could not fail; the edge's supply energy is what the entry stands for, and 5 %
# of it catches the entry doubled, halved or of the other edge wherever it is more than 5 % of
# that energy. abs: 0.2 fJ, the integration's floor.
GROUP = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition",
         "enable": "tristate", "disable": "tristate", "capacitance": "capacitance", "leakage": "leakage",
         "power": "power", "max_capacitance": "limits"}
# The entry groups judged, each a verdict per cell and corner.
GROUPS = ["delay", "transition", "tristate", "sense", "capacitance", "limits", "leakage", "power"]

# bench conventions (cells/mux/DESIGN.md, "Three-state disable arcs: what the Liberty says"):
# a ramp of slew / 0.6 rail to rail; delays 50 % to 50 %; transitions 20-80 %; a released output
# pulled by 200 kOhm to the rail opposite its driven level; disable to a 20 % of VDD change.
PULL_OHM = 200e3
LEAK_GMIN = 1e-18    # the leakage operating points' gmin (deck)
T1 = 0.2e-9          # the edge starts here, after the DC operating point at t = 0
PER_RUN = 24         # instances (transients) per ngspice run


# ---------------------------------------------------------------- logic
def evaluate(expr, v):
    """A Liberty boolean (! ' * & + | ^ and parentheses) over v {pin: bool}."""
    toks = re.findall(r"[A-Za-z_]\w*|[!()*&+|^']|1|0", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            r = not atom()
        elif t == "(":
            r = orx()
            take()
        elif t in ("0", "1"):
            r = t == "1"
        else:
            r = v[t]
        while peek() == "'":
            take()
            r = not r
        return r

    def andx():
        r = atom()
        while peek() in ("*", "&") or (peek() is not None and peek() not in ("+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            r = atom() and r
        return r

    def orx():
        r = andx()
        while peek() in ("+", "|", "^"):
            op = take()
            b = andx()
            r = (r != b) if op == "^" else (r or b)
        return r

    return orx()


# ---------------------------------------------------------------- the Liberty
def read_lib(path, only=None):
    text = open(path).read()
    body = liberty._block(text, re.search(r"library\s*\(", text).start())
    default_mt = _num(liberty.attr(body, "default_max_transition"))
    cells = []
    for cname, cb in liberty.groups(body, "cell"):
        if only and cname not in only:
            continue
        pins, outs = {}, []
        for pname, pb in liberty.groups(cb, "pin"):
            d = liberty.attr(pb, "direction")
            if d == "input":
                pins[pname] = {"rise": _num(liberty.attr(pb, "rise_capacitance")),
                               "fall": _num(liberty.attr(pb, "fall_capacitance"))}
            elif d == "output":
                arcs = []
                for _, tb in liberty.groups(pb, "timing"):
                    tabs = {}
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        g = liberty.groups(tb, kind)
                        if not g:
                            tabs[kind] = None
                        elif g[0][0] == "scalar":
                            tabs[kind] = ("scalar", float(re.search(r"values\s*\(\s*\"([^\"]*)\"", g[0][1]).group(1)))
                        else:
                            tabs[kind] = liberty.table(g[0][1])
                    arcs.append({"rel": liberty.attr(tb, "related_pin"), "type": liberty.attr(tb, "timing_type") or "combinational",
                                 "sense": liberty.attr(tb, "timing_sense"), "when": liberty.attr(tb, "when"), "tables": tabs})
                power = []
                for _, ib in liberty.groups(pb, "internal_power"):
                    ptabs = {k: liberty.table(g[0][1]) for k in ("rise_power", "fall_power")
                             if (g := liberty.groups(ib, k)) and g[0][0] != "scalar"}
                    power.append({"rel": liberty.attr(ib, "related_pin"), "when": liberty.attr(ib, "when"), "tables": ptabs})
                outs.append({"name": pname, "function": liberty.attr(pb, "function"),
                             "three_state": liberty.attr(pb, "three_state"), "arcs": arcs, "power": power,
                             "max_capacitance": _num(liberty.attr(pb, "max_capacitance")),
                             "max_transition": _num(liberty.attr(pb, "max_transition")) or default_mt})
        leak = [(liberty.attr(b, "when"), _num(liberty.attr(b, "value"))) for _, b in liberty.groups(cb, "leakage_power")]
        cells.append({"name": cname, "inputs": sorted(pins), "pins": pins, "outputs": outs, "leakage": leak,
                      "cell_leakage": _num(liberty.attr(cb, "cell_leakage_power"))})
    return cells


def _num(s):
    return float(s) if s is not None else None


def level(out, st):
    """The output's level in state st: True / False, or None when released."""
    if out["three_state"] and evaluate(out["three_state"], st):
        return None
    return evaluate(out["function"], st)


def events(cell, out):
    """Every single-input edge that changes the output: (pin, others-state, input rises, kind,
    before, after); kind comb / enable / disable."""
    ev = []
    for pin in cell["inputs"]:
        others = [p for p in cell["inputs"] if p != pin]
        for bits in itertools.product([False, True], repeat=len(others)):
            st = dict(zip(others, bits))
            lo, hi = level(out, dict(st, **{pin: False})), level(out, dict(st, **{pin: True}))
            for rises, a, b in ((True, lo, hi), (False, hi, lo)):
                if a == b:
                    continue
                kind = "comb" if a is not None and b is not None else ("enable" if a is None else "disable")
                ev.append((pin, tuple(sorted(st.items())), rises, kind, a, b))
    return ev


LIBTYPE = {"combinational": "comb", "three_state_enable": "enable", "three_state_disable": "disable"}


def table_event(kind, table, before, after):
    """Does an event (before -> after levels) belong to this table of an arc of `kind`?"""
    if kind == "disable":  # cell_rise: 0 -> Z, cell_fall: 1 -> Z
        return table == "cell_rise" and before is False or table == "cell_fall" and before is True
    up = after is True
    return table in ("cell_rise", "rise_transition") and up or table in ("cell_fall", "fall_transition") and not up


def seeded_points(seed, key, tab):
    """One inner table entry (neither index at its first or last value) and one table corner,
    from a generator seeded by the seed and the arc's name. Entries, not points between them:
    the tables' own values are judged, not the bilinear interpolation between them."""
    i1, i2, _ = tab
    r = random.Random(f"{seed} {key}")
    p_in = (i1[r.randrange(1, len(i1) - 1)], i2[r.randrange(1, len(i2) - 1)])
    p_co = (r.choice([i1[0], i1[-1]]), r.choice([i2[0], i2[-1]]))
    return [("inner", p_in), ("corner", p_co)]


# ---------------------------------------------------------------- decks and their results
def ports_of(netlist, name):
    for line in open(netlist):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise SystemExit(f"verify_lib: no .subckt {name} in {netlist}")


def window(ramp, load_pf, pulled):
    return ramp + 1.5e-9 + load_pf * 1e-12 * 25e3 * 4 + (load_pf * 1e-12 * PULL_OHM * 1.5 if pulled else 0.0)


def deck(cell, netlist, ports, insts, corner, models, gmin=None):
    """One run: the cell once, every instance a transient of its own from a settled DC state (the
    sources re-set between them), its waveforms written to out_<k>.raw; or, for the leakage
    states (pin None), the cell once and an operating point per state (gmin: LEAK_GMIN unless given)."""
    sec, temp, vdd = CORNERS[corner]
    d = [f"* verify_lib {cell['name']} {corner}", f".lib {models} {sec}", f".include {netlist}", f".temp {temp}"]
    if insts[0]["pin"] is None:
        # the cell once, every output open; an operating point per state, its sources re-set
        # between them. gmin 1e-18 S: ngspice's default 1e-12 S across every junction is most of a
        # cell's leakage, and even 1e-15 S is most of a released tri-state output's at ff (its
        # devices' own is a few fW); at 1e-18 S the operating point reads the devices' own.
        conn = ["s" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else
                f"n_{p}" if p in cell["inputs"] else f"o_{p}" for p in ports]
        d += [f"Vs s 0 {vdd}", "X0 " + " ".join(conn) + f" {cell['name']}"]
        d += [f"V_{p} n_{p} 0 0" for p in cell["inputs"]]
        d += [".option abstol=1e-15", ".control", "set num_threads=1", "set filetype=binary"]
        for k, it in enumerate(insts):
            d += [f"alter V_{p} dc = {vdd if v else 0}" for p, v in it["state"]]
            # gmin 1e-15 S first, then LEAK_GMIN from that solution: an operating point started
            # from nothing at 1e-18 S may find no solution
            d += ["option gmin=1e-15", "op", f"option gmin={gmin or LEAK_GMIN:g}", "op", f"write leak_{k}.raw i(Vs)", "destroy all"]
        d += ["quit", ".endc", ".end"]
        return "\n".join(d) + "\n"
    outs = [o for o in ports if o not in cell["inputs"] and o not in ("VPWR", "VPB", "VGND", "VNB")]
    conn = ["s" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else f"n_{p}" for p in ports]
    d += [f"Vs s 0 {vdd}", "Vpull pull 0 0", "X0 " + " ".join(conn) + f" {cell['name']}"]
    d += [f"V_{p} n_{p} 0 PWL(0 0 1 0)" for p in cell["inputs"]]
    d += [f"Cl_{o} n_{o} 0 1e-15\nRp_{o} n_{o} pull 1e15" for o in outs]
    d += [".option reltol=5e-4 abstol=1e-14 chgtol=1e-18 trtol=1", ".control", "set num_threads=1",
          "set filetype=binary", "option noinit"]
    for k, it in enumerate(insts):
        st = dict(it["state"])
        for p in cell["inputs"]:
            if p != it["pin"]:
                d.append(f"alter @V_{p}[pwl] = [ 0 {vdd if st[p] else 0} 1 {vdd if st[p] else 0} ]")
        ramp = it["slew"] * 1e-9 / 0.6
        a, b = (0.0, vdd) if it["rises"] else (vdd, 0.0)
        d.append(f"alter @V_{it['pin']}[pwl] = [ 0 {a} {T1:.4e} {a} {T1 + ramp:.6e} {b} ]")
        o = it["out"]
        for x in outs:
            d.append(f"alter Cl_{x} = {(it['load'] * 1e-12 if x == o else 1e-15):.6e}")
            d.append(f"alter Rp_{x} = {PULL_OHM if (x == o and it['pull'] is not None) else 1e15:.6e}")
        d.append(f"alter Vpull dc = {vdd if it['pull'] else 0}")
        tend = T1 + window(ramp, it["load"], it["pull"] is not None)
        d += [f"tran 1p {tend:.6e} 0 {tend / 50:.4e}", f"write out_{k}.raw v(n_{it['pin']}) v(n_{o}) i(V_{it['pin']}) i(Vs)",
              "destroy all"]
    d += ["quit", ".endc", ".end"]
    return "\n".join(d) + "\n"


def read_raw(path):
    """{vector name (lower case): [values]} of an ngspice binary raw file (real data)."""
    data = open(path, "rb").read()
    head, _, rest = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    nv = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
    npt = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
    names = []
    k = lines.index("Variables:")
    for x in lines[k + 1:k + 1 + nv]:
        names.append(x.split()[1].lower())
    a = array.array("d")
    a.frombytes(rest[:8 * nv * npt])
    return {n: a[i::nv] for i, n in enumerate(names)}


def crossing(t, v, val, rising, after):
    """The first time after `after` where v crosses val in the direction, linear between points."""
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < val <= b) or (not rising and a > val >= b):
            return t[i - 1] + (val - a) * (t[i] - t[i - 1]) / (b - a)
    return None


def integral(t, y, t0):
    s = 0.0
    for i in range(1, len(t)):
        if t[i] > t0:
            lo = max(t[i - 1], t0)
            s += 0.5 * (y[i] + y[i - 1]) * (t[i] - lo)
    return s


def measure(it, raw, vdd):
    """What the instance did: delay, transition (ns), input charge / VDD (pF), levels."""
    t = raw["time"]
    vi, vo, ii = raw[f"v(n_{it['pin'].lower()})"], raw[f"v(n_{it['out'].lower()})"], raw[f"i(v_{it['pin'].lower()})"]
    tin = crossing(t, vi, vdd / 2, it["rises"], 0.0)
    start, end = vo[0], vo[-1]
    m = {"v0": start, "v1": end, "cap": abs(integral(t, ii, T1)) / vdd * 1e12}
    if "i(vs)" in raw:
        # the supply's energy over the edge less the leakage it drew before it (pJ), and less
        # C V^2 / 2 of the load: the header's convention for rise_power / fall_power
        isup = raw["i(vs)"]
        leak = -isup[0]
        drawn = integral(t, [-x - leak for x in isup], 0.0) * vdd
        m["energy"] = (drawn - it["load"] * 1e-12 * vdd * vdd / 2) * 1e12
    if it["kind"] == "disable":
        # leaves its driven level toward the pull: 20 % of VDD
        up = it["before"] is False
        thr = 0.2 * vdd if up else 0.8 * vdd
        tc = crossing(t, vo, thr, up, T1)
        m["delay"] = None if tc is None or tin is None else (tc - tin) * 1e9
        m["dir"] = "rise" if end > start else "fall"
        return m
    up = end > start
    m["dir"] = "rise" if up else "fall"
    tc = crossing(t, vo, vdd / 2, up, T1)
    ta = crossing(t, vo, (0.2 if up else 0.8) * vdd, up, T1)
    tb = crossing(t, vo, (0.8 if up else 0.2) * vdd, up, T1)
    m["delay"] = None if tc is None or tin is None else (tc - tin) * 1e9
    m["transition"] = None if ta is None or tb is None else (tb - ta) * 1e9
    return m


def run_deck(text, folder, cache, insts, vdd):
    """Run one deck (or take its measurements from the cache by the deck's hash): per instance
    its measurements (a transient) or its supply current (A, the leakage run)."""
    h = hashlib.sha256(text.encode()).hexdigest()
    if h in cache:
        return h, cache[h]
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "deck.cir"), "w").write(text)
    for f in os.listdir(folder):
        if f.endswith(".raw"):
            os.remove(os.path.join(folder, f))
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    open(os.path.join(folder, "ngspice.log"), "w").write(r.stdout + r.stderr)
    if insts[0]["pin"] is None:
        # an operating point ngspice did not converge on (gmin and source stepping failed, and its
        # last resort, a transient from nothing, gives some state that is no settled one: hundreds
        # of nW in cf__einvp_4 at ff) is no measurement
        raws = [os.path.join(folder, f"leak_{k}.raw") for k in range(len(insts))]
        if "Transient op started" in r.stdout + r.stderr or not all(os.path.exists(x) for x in raws):
            return h, None
        return h, [read_raw(x)["i(vs)"][0] for x in raws]
    out = []
    for k, it in enumerate(insts):
        raw = os.path.join(folder, f"out_{k}.raw")
        out.append(measure(it, read_raw(raw), vdd) if os.path.exists(raw) else None)
    return h, out


# ---------------------------------------------------------------- per cell
def plan(cell, seed):
    """Instances to simulate and the comparisons they serve."""
    insts, index = [], {}
    checks = []

    def inst(pin, st, rises, out, kind, before, after, slew, load):
        key = (pin, st, rises, out["name"], round(slew, 9), round(load, 9))
        if key not in index:
            pull = None if kind == "comb" else (not after if kind == "enable" else not before)
            index[key] = len(insts)
            insts.append({"pin": pin, "state": st, "rises": rises, "out": out["name"], "kind": kind, "before": before,
                          "after": after, "slew": slew, "load": load, "pull": pull})
        return index[key]

    for out in cell["outputs"]:
        ev = events(cell, out)
        for arc in out["arcs"]:
            kind = LIBTYPE.get(arc["type"])
            name = f"{arc['rel']}->{out['name']} {arc['type']}" + (f" when {arc['when']}" if arc["when"] else "")
            mine = [e for e in ev if e[0] == arc["rel"] and e[3] == kind
                    and (not arc["when"] or evaluate(arc["when"], dict(e[1])))]
            ref = arc["tables"].get("cell_rise") or arc["tables"].get("cell_fall")
            if not mine or ref is None or ref[0] == "scalar":
                checks.append({"group": "tristate" if kind in ("enable", "disable") else "delay", "arc": name,
                               "error": "no sensitising state in the function" if not mine else "no delay table"})
                continue
            pts = seeded_points(seed, f"{cell['name']} {name}", ref)
            for tname in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tab = arc["tables"].get(tname)
                sel = [e for e in mine if table_event(kind, tname, e[4], e[5])]
                trans = tname.endswith("transition")
                if kind == "disable" and trans:
                    ok = tab is not None and tab[0] == "scalar" and tab[1] == 0
                    checks.append({"group": "tristate", "arc": name, "table": tname, "scalar0": ok})
                    continue
                if not sel:
                    if tab is not None:
                        checks.append({"group": "delay", "arc": name, "table": tname, "error": "table for an edge that cannot happen"})
                    continue
                if tab is None or tab[0] == "scalar":
                    checks.append({"group": "delay", "arc": name, "table": tname, "error": "missing table"})
                    continue
                typ = tname if kind == "comb" else kind
                for pname, (s, c) in pts:
                    ids = [inst(e[0], e[1], e[2], out, kind, e[4], e[5], s, c) for e in sel]
                    checks.append({"group": GROUP[typ], "type": typ, "arc": name, "table": tname, "point": pname,
                                   "slew": s, "load": c, "lib": liberty.interp(tab, s, c), "insts": ids,
                                   "what": "transition" if trans else "delay"})
            if kind == "comb":
                checks += power_checks(cell, out, arc, name, mine, pts, inst)
            # sense: every sensitising state's both edges at the inner point
            s, c = pts[0][1]
            ids = [inst(e[0], e[1], e[2], out, kind, e[4], e[5], s, c) for e in mine]
            checks.append({"group": "sense", "arc": name, "lib": arc["sense"], "insts": ids, "kind": kind})
        checks.append(max_cap_check(cell, out, ev, inst))
        # every internal_power group belongs to a combinational arc of the same pin and `when`
        comb = {(a["rel"], a["when"]) for a in out["arcs"] if LIBTYPE.get(a["type"]) == "comb"}
        for pw in out["power"]:
            if (pw["rel"], pw["when"]) not in comb:
                checks.append({"group": "power", "arc": f"{pw['rel']}->{out['name']} internal_power"
                               + (f" when {pw['when']}" if pw["when"] else ""), "error": "no combinational arc of its pin"})
        # completeness: every (pin, kind) the function implies has an arc
        have = {(a["rel"], LIBTYPE.get(a["type"])) for a in out["arcs"]}
        for pin, kind in sorted({(e[0], e[3]) for e in ev}):
            if (pin, kind) not in have:
                checks.append({"group": "tristate" if kind != "comb" else "delay", "arc": f"{pin}->{out['name']} {kind}",
                               "error": "arc missing from the Liberty"})
    # capacitance: every input, both edges, every sensitising state of every arc it is related to,
    # from the transients at the arcs' inner entries. The charge an input takes over an edge
    # between two settled states does not depend on the slew or the load (the input is a gate).
    for p in cell["inputs"]:
        for rises in (True, False):
            ids = sorted({i for x in checks if x["group"] == "sense" and "insts" in x
                          for i in x["insts"] if insts[i]["pin"] == p and insts[i]["rises"] == rises})
            arc = f"{p} {'rise' if rises else 'fall'}_capacitance"
            if not ids:
                checks.append({"group": "capacitance", "arc": arc, "error": "the input moves no output"})
                continue
            checks.append({"group": "capacitance", "type": "capacitance", "arc": arc,
                           "lib": cell["pins"][p]["rise" if rises else "fall"], "insts": ids, "what": "cap"})
    return insts, checks


# max_capacitance, simulated: every driven edge of the output (each sensitising state, rising and
# falling, combinational and enable arcs) at the tables' slowest input slew, at the Liberty's
# max_capacitance less and more BRACKET; the load at which the worst 20-80 % transition reaches
# max_transition, interpolated between the two, must be the Liberty's within TOL max_capacitance.
BRACKET = 0.1


def max_cap_check(cell, out, ev, inst):
    """The limits check of one output: its instances at the two loads around max_capacitance."""
    mc, mt = out["max_capacitance"], out["max_transition"]
    arcs = [a for a in out["arcs"] if LIBTYPE.get(a["type"]) in ("comb", "enable")]
    tabs = [a["tables"][t] for a in arcs for t in ("rise_transition", "fall_transition")
            if a["tables"].get(t) and a["tables"][t][0] != "scalar"]
    if mc is None or mt is None or not tabs:
        return {"group": "limits", "arc": out["name"], "error": "no max_capacitance, max_transition or transition table"}
    slew = max(t[0][-1] for t in tabs)
    driven = [e for e in ev if e[3] in ("comb", "enable")]
    loads = (mc * (1 - BRACKET), mc * (1 + BRACKET))
    ids = [[inst(e[0], e[1], e[2], out, e[3], e[4], e[5], slew, c) for e in driven] for c in loads]
    span = (min(t[1][0] for t in tabs), max(t[1][-1] for t in tabs))
    return {"group": "limits", "type": "max_capacitance", "arc": out["name"], "lib": mc, "mt": mt, "loads": loads,
            "span": span, "slew": slew, "lo": ids[0], "hi": ids[1], "insts": ids[0] + ids[1], "what": "maxcap"}


def max_cap_load(loads, worst, mt):
    """The load (pF) at which the worst transition reaches mt, on the line through the two
    (load, worst transition) points; None when the transition does not grow with the load."""
    (c0, c1), (t0, t1) = loads, worst
    return None if t1 <= t0 else c0 + (mt - t0) * (c1 - c0) / (t1 - t0)


def power_checks(cell, out, arc, name, mine, pts, inst):
    """rise_power / fall_power of a combinational arc's internal_power group (same related pin and
    `when`) at the arc's seeded entries: the most energy of its sensitising states whose output
    rises (falls), from the same transients as its delays."""
    groups = [p for p in out["power"] if p["rel"] == arc["rel"] and p["when"] == arc["when"]]
    if len(groups) != 1:
        return [{"group": "power", "arc": name, "error": f"{len(groups)} internal_power groups of its pin and when"}]
    out_checks = []
    for tname, up in (("rise_power", True), ("fall_power", False)):
        tab = groups[0]["tables"].get(tname)
        sel = [e for e in mine if e[5] == up]
        if not sel:
            if tab is not None:
                out_checks.append({"group": "power", "arc": name, "table": tname, "error": "table for an edge that cannot happen"})
            continue
        if tab is None:
            out_checks.append({"group": "power", "arc": name, "table": tname, "error": "missing table"})
            continue
        for pname, (s, c) in pts:
            ids = [inst(e[0], e[1], e[2], out, "comb", e[4], e[5], s, c) for e in sel]
            out_checks.append({"group": "power", "type": "power", "arc": name, "table": tname, "point": pname,
                               "slew": s, "load": c, "lib": liberty.interp(tab, s, c), "insts": ids, "what": "energy"})
    return out_checks


def leak_insts(cell):
    return [{"pin": None, "state": tuple(sorted(zip(cell["inputs"], bits)))}
            for bits in itertools.product([False, True], repeat=len(cell["inputs"]))]


def judge(value, ref, typ, offset=0.0):
    """(within TOL, ratio) of a Liberty value against the simulated one: the ratio value / ref, or
    with an offset (power: C V^2 / 2 of the load, which turns an entry into the edge's supply
    energy, on which the margin is taken) the share of the margin used, (value - ref) / margin:
    a falling output's supply energy is near zero, so no ratio of energies means much."""
    rel, ab = TOL[typ]
    margin = rel * abs(ref + offset) + ab
    if offset:
        return abs(value - ref) <= margin, (value - ref) / margin
    return abs(value - ref) <= margin, (value / ref if ref else float("inf"))


def judge_max_cap(ch, sims):
    """The limits comparison of one output from its simulated transitions at the two loads."""
    worst = [max(sims[i]["transition"] for i in ch[k]) if all(sims[i].get("transition") is not None for i in ch[k])
             else None for k in ("lo", "hi")]
    if None in worst:
        return dict(ch, ok=False, text=f"{ch['arc']}: an edge at the bracketing loads did not switch as the function says")
    reach = max_cap_load(ch["loads"], worst, ch["mt"])
    if reach is None:
        return dict(ch, ok=False, text=f"{ch['arc']}: the worst transition does not grow with the load ({worst})")
    # the header's rule: that load, or the tables' largest (smallest) load when it lies past them
    lo, hi = ch.get("span", (reach, reach))
    sim = min(max(reach, lo), hi)
    ok, ratio = judge(ch["lib"], sim, "max_capacitance")
    inside = ch["loads"][0] <= reach <= ch["loads"][1]
    where = "" if sim == reach else f"; past the tables' {lo * 1000:.4g}..{hi * 1000:.4g} fF, so their end"
    return dict(ch, ok=ok, sim=sim, ratio=ratio,
                text=f"{ch['arc']} max_capacitance: lib {ch['lib'] * 1000:.4g} fF vs sim {sim * 1000:.4g} fF: the worst "
                     f"transition of {len(ch['lo'])} driven edges (input slew {ch['slew']:.4g} ns) reaches max_transition "
                     f"{ch['mt']:g} ns at {reach * 1000:.4g} fF ({worst[0]:.4g} / {worst[1]:.4g} ns at "
                     f"{ch['loads'][0] * 1000:.4g} / {ch['loads'][1] * 1000:.4g} fF, {'interpolated' if inside else 'extrapolated'}"
                     f"{where}; ratio {ratio:.3f})")


def verify_cell(cell, sims, leak, corner, vdd):
    """Comparisons of one cell: a list of dicts, each with ok, group and a line of detail."""
    res = []
    for ch in cell["_checks"]:
        g = ch["group"]
        if "error" in ch:
            res.append(dict(ch, ok=False, text=f"{ch['arc']} {ch.get('table', '')}: {ch['error']}"))
            continue
        if "scalar0" in ch:
            res.append(dict(ch, ok=ch["scalar0"], text=f"{ch['arc']} {ch['table']} {'is' if ch['scalar0'] else 'is NOT'} the scalar 0"))
            continue
        ms = [sims[i] for i in ch["insts"]]
        if any(m is None for m in ms):
            res.append(dict(ch, ok=False, text=f"{ch['arc']}: not simulated"))
            continue
        if g == "sense":
            pairs = set()
            bad = []
            for i, m in zip(ch["insts"], ms):
                it = cell["_insts"][i]
                want = "rise" if (it["after"] if it["kind"] != "disable" else not it["before"]) else "fall"
                if m.get("delay") is None or m["dir"] != want:
                    bad.append(i)
                pairs.add(it["rises"] if ch["kind"] != "comb" else (it["rises"] == (m["dir"] == "rise")))
            if ch["kind"] == "comb":
                got = "positive_unate" if pairs == {True} else "negative_unate" if pairs == {False} else "non_unate"
            else:  # the edge of the related pin that enables / disables: rising is positive
                got = "positive_unate" if pairs == {True} else "negative_unate" if pairs == {False} else "non_unate"
            ok = not bad and got == ch["lib"]
            res.append(dict(ch, ok=ok, sim=got, text=f"{ch['arc']} timing_sense {ch['lib']} vs measured {got}"
                            + (f" ({len(bad)} edges did not switch as the function says)" if bad else "")))
            continue
        if ch["what"] == "maxcap":
            res.append(judge_max_cap(ch, sims))
            continue
        vals = [m.get(ch["what"]) for m in ms]
        if any(v is None for v in vals):
            res.append(dict(ch, ok=False, text=f"{ch['arc']} {ch.get('table', '')}: an edge did not switch as the function says"))
            continue
        worst = max(vals)
        if ch["what"] == "energy":
            # the energy of the state whose delay is the worst at this entry: the state the arc's
            # tables stand for (the most energy of any state is in `most`, for the detail)
            delays = [m.get("delay") for m in ms]
            if any(d is None for d in delays):
                res.append(dict(ch, ok=False, text=f"{ch['arc']} {ch.get('table', '')}: an edge did not switch as the function says"))
                continue
            most, worst = worst, vals[max(range(len(vals)), key=lambda k: delays[k])]
        offset = ch["load"] * 1e-12 * vdd * vdd / 2 * 1e12 if ch["what"] == "energy" else 0.0
        ok, ratio = judge(ch["lib"], worst, ch["type"], offset)
        unit = {"cap": "pF", "energy": "pJ"}.get(ch["what"], "ns")
        where = f" {ch['point']} ({ch['slew']:.4g} ns, {ch['load'] * 1000:.3g} fF)" if "point" in ch else ""
        best = min(vals)
        res.append(dict(ch, ok=ok, sim=worst, best=best, ratio=ratio, states=len(vals),
                        text=f"{ch['arc']} {ch.get('table', '')}{where}: lib {ch['lib']:.5g} vs sim {worst:.5g} {unit} "
                             + (f"(the worst-delay state of {len(vals)}, the most of any {most:.5g}; {ratio:+.3f} of the "
                                f"margin, 5 % of the edge's supply energy {worst + offset:.5g} pJ + 0.2 fJ)"
                                if ch["what"] == "energy" else f"(worst of {len(vals)}, the best {best:.5g}; ratio {ratio:.3f})")))
    # leakage
    if leak is None:
        res.append({"group": "leakage", "ok": False, "text": "leakage run failed"})
    else:
        vals = {}
        for k, it in enumerate(cell["_leak"]):
            vals[it["state"]] = -leak[k] * vdd * 1e9
        for when, v in cell["leakage"]:
            sts = [s for s in vals if when is None or evaluate(when, dict(s))]
            sim = sum(vals[s] for s in sts) / len(sts)
            ok, ratio = judge(v, sim, "leakage")
            res.append({"group": "leakage", "type": "leakage", "arc": f"leakage when {when}", "lib": v, "sim": sim,
                        "ratio": ratio, "ok": ok, "text": f"leakage when {when}: lib {v:.5g} vs sim {sim:.5g} nW (ratio {ratio:.3f})"})
        if cell["cell_leakage"] is not None:
            sim = sum(vals.values()) / len(vals)
            ok, ratio = judge(cell["cell_leakage"], sim, "leakage")
            res.append({"group": "leakage", "type": "leakage", "arc": "cell_leakage_power", "lib": cell["cell_leakage"],
                        "sim": sim, "ratio": ratio, "ok": ok,
                        "text": f"cell_leakage_power: lib {cell['cell_leakage']:.5g} vs sim mean {sim:.5g} nW (ratio {ratio:.3f})"})
        if not cell["leakage"] and cell["cell_leakage"] is None:
            res.append({"group": "leakage", "ok": False, "text": "no leakage in the Liberty"})
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--name", default="libverify")
    ap.add_argument("--cells")
    ap.add_argument("--detail")
    ap.add_argument("--cache")
    a = ap.parse_args()
    print(f"verify_lib: seed {a.seed}, corner {a.corner}, {a.lib}")
    sec, temp, vdd = CORNERS[a.corner]
    models = kit.models()
    short = sec
    cells = read_lib(a.lib, set(a.cells.split(",")) if a.cells else None)
    cache = {}
    if a.cache:
        cache = {h: v for h, v in json.load(open(a.cache))["cache"].items()}
    work = os.path.abspath(a.work)
    jobs = []
    for cell in cells:
        net = os.path.abspath(os.path.join(a.netlists, cell["name"] + ".cap.spice"))
        ports = ports_of(net, cell["name"])
        cell["_insts"], cell["_checks"] = plan(cell, a.seed)
        cell["_leak"] = leak_insts(cell)
        # runs of similar windows together: sorted by slew and load
        order = sorted(range(len(cell["_insts"])), key=lambda i: (cell["_insts"][i]["pull"] is not None,
                                                                  cell["_insts"][i]["load"], cell["_insts"][i]["slew"]))
        cell["_runs"] = [order[i:i + PER_RUN] for i in range(0, len(order), PER_RUN)]
        for r, ids in enumerate(cell["_runs"]):
            insts = [cell["_insts"][i] for i in ids]
            jobs.append((cell, r, deck(cell, net, ports, insts, a.corner, models), insts))
        if "leakage" in GROUPS:
            jobs.append((cell, "leak", deck(cell, net, ports, cell["_leak"], a.corner, models), cell["_leak"]))
    outs = jobslots.map(lambda j: run_deck(j[2], os.path.join(work, f"{j[0]['name']}_{j[1]}"), cache, j[3], vdd), jobs)
    kept = {}
    lines, detail = [], []
    by_cell = {}
    for (cell, r, _, _), (h, got) in zip(jobs, outs):
        by_cell.setdefault(cell["name"], []).append((r, got))
        if got is not None:
            kept[h] = got
    for cell in cells:
        sims = [None] * len(cell["_insts"])
        leak = None
        for r, got in by_cell[cell["name"]]:
            if r == "leak":
                leak = got
            elif got is not None:
                for k, i in enumerate(cell["_runs"][r]):
                    sims[i] = got[k]
        res = verify_cell(cell, sims, leak, a.corner, vdd)
        for g in GROUPS:
            rs = [x for x in res if x["group"] == g]
            bad = [x for x in rs if not x["ok"]]
            ratios = [x["ratio"] for x in rs if "ratio" in x]
            span = ("no ratios" if not ratios else f"{min(ratios):+.3f}..{max(ratios):+.3f} of the margin" if g == "power"
                    else f"ratios {min(ratios):.3f}..{max(ratios):.3f}")
            if not rs:
                lines.append(f"PASS {a.name} {cell['name']} {short} {g} nothing of this kind in the Liberty or the function")
            elif bad:
                worst = max(bad, key=lambda x: 1e9 if "ratio" not in x else abs(x["ratio"]) if g == "power"
                            else abs(math.log(x["ratio"])) if x["ratio"] > 0 else 1e9)
                why = "outside TOL"
                lines.append(f"FAIL {a.name} {cell['name']} {short} {g} {len(bad)} of {len(rs)} {why} ({span}); worst: {worst['text']}")
            else:
                lines.append(f"PASS {a.name} {cell['name']} {short} {g} {len(rs)} compared, {span}")
        for x in res:
            detail.append({"cell": cell["name"], **{k: v for k, v in x.items() if k != "insts"}})
    open(a.out, "w").write("\n".join(lines) + "\n")
    if a.detail:
        json.dump({"seed": a.seed, "corner": a.corner, "lib": a.lib, "tol": TOL, "checks": detail, "cache": kept},
                  open(a.detail, "w"))
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
