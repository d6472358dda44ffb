#!/usr/bin/env python3
"""Re-simulate one arc per cell, off the characteriser's path, and compare with the Liberty.

For every cell of LIB: its first combinational arc, at a point between table indices (input
slew between the 3rd and 4th index, load between the 3rd and 4th), in a bench written here
(ngspice on the extracted netlist, the other inputs at a state that sensitises the arc, found
from the Liberty function). cell_rise and cell_fall interpolated from the tables must be within
10 % of the simulated delays.

Usage: arc_check.py --lib LIB --corner tt|ss|ff --netlists DIR --work DIR --out RESULTS [--name N]
"""
import argparse
import itertools
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import funcsim  # noqa: E402
import liberty  # noqa: E402

TOL = 0.10   # spec/limits.toml, [gate.arccheck]


def within(table, sim):
    """(table within TOL of the simulated delay, the relative error)."""
    err = abs(table - sim) / sim
    return err <= TOL, err


def evaluate(expr, values):
    py = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else f"v['{m.group(1)}']", py)
    return bool(eval(py, {}, {"v": values}))


def pins_in(expr):
    return sorted(set(re.findall(r"\b([A-Za-z_]\w*)\b", expr)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--name", default="arccheck")
    a = ap.parse_args()
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    lib, temp, vdd = funcsim.CORNERS[a.corner]
    text = open(a.lib).read()
    m = re.search(r"library\s*\(", text)
    body = liberty._block(text, m.start())
    cells = []
    for cname, cbody in liberty.groups(body, "cell"):
        inputs = [p for p, pb in liberty.groups(cbody, "pin") if liberty.attr(pb, "direction") == "input"]
        for oname, ob in liberty.groups(cbody, "pin"):
            if liberty.attr(ob, "direction") != "output":
                continue
            func = liberty.attr(ob, "function")
            tri = liberty.attr(ob, "three_state")
            for _, tb in liberty.groups(ob, "timing"):
                if (liberty.attr(tb, "timing_type") or "combinational") != "combinational":
                    continue
                rel = liberty.attr(tb, "related_pin")
                rise = liberty.table(liberty.groups(tb, "cell_rise")[0][1])
                fall = liberty.table(liberty.groups(tb, "cell_fall")[0][1])
                others = [p for p in inputs if p != rel]
                state = None
                for bits in itertools.product([False, True], repeat=len(others)):
                    v = dict(zip(others, bits))
                    lo, hi = dict(v, **{rel: False}), dict(v, **{rel: True})
                    if tri and (evaluate(tri, lo) or evaluate(tri, hi)):
                        continue
                    if evaluate(func, lo) != evaluate(func, hi):
                        state = (v, evaluate(func, hi))
                        break
                if state is None:
                    sys.exit(f"arc_check: {cname} {rel}->{oname}: no sensitising state")
                slews, loads = rise[0], rise[1]
                slew = math.sqrt(slews[2] * slews[3])
                load = math.sqrt(loads[2] * loads[3])
                cells.append(dict(name=cname, out=oname, rel=rel, state=state[0], rises=state[1], slew=slew, load=load,
                                  want_rise=liberty.interp(rise, slew, load), want_fall=liberty.interp(fall, slew, load),
                                  netlist=os.path.abspath(os.path.join(a.netlists, cname + ".cap.spice"))))
                break
    deck = [f"* arc check {a.corner}", f".lib {funcsim.LIB} {lib}", f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    deck += [f".include {c['netlist']}" for c in cells]
    t1, t2, tend = 1e-9, 11e-9, 21e-9
    meas = []
    for k, c in enumerate(cells):
        ports = funcsim.subckt_ports(c["netlist"], c["name"])
        full = c["slew"] / 0.6
        conn = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                conn.append("vdd")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            else:
                conn.append(f"c{k}_{p}")
        for p, v in c["state"].items():
            deck.append(f"V{k}_{p} c{k}_{p} 0 {vdd if v else 0}")
        deck.append(f"V{k}_{c['rel']} c{k}_{c['rel']} 0 PWL(0 0 {t1} 0 {t1 + full * 1e-9} {vdd} {t2} {vdd} {t2 + full * 1e-9} 0)")
        deck.append(f"X{k} " + " ".join(conn) + f" {c['name']}")
        deck.append(f"C{k} c{k}_{c['out']} 0 {c['load'] * 1e-12}")
        o_up, o_dn = ("rise", "fall") if c["rises"] else ("fall", "rise")
        meas.append(f"meas tran r{k}a trig v(c{k}_{c['rel']}) val={vdd / 2} rise=1 targ v(c{k}_{c['out']}) val={vdd / 2} {o_up}=1")
        meas.append(f"meas tran r{k}b trig v(c{k}_{c['rel']}) val={vdd / 2} fall=1 targ v(c{k}_{c['out']}) val={vdd / 2} {o_dn}=1")
    deck += [".control", "set num_threads=1", f"tran 2p {tend}"] + meas
    deck += [f'echo "D {k} $&r{k}a $&r{k}b"' for k in range(len(cells))] + ["quit", ".endc", ".end"]
    cir = os.path.join(work, f"arc_{a.corner}.cir")
    open(cir, "w").write("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=work, env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE"))
    open(os.path.join(work, f"arc_{a.corner}.log"), "w").write(r.stdout + r.stderr)
    got = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "D":
            got[int(w[1])] = (float(w[2]), float(w[3]))
    lines = []
    for k, c in enumerate(cells):
        if k not in got:
            lines.append(f"FAIL {a.name} {c['name']} {a.corner} arc {c['rel']}->{c['out']} not simulated")
            continue
        sim_in_rise, sim_in_fall = got[k][0] * 1e9, got[k][1] * 1e9
        sim_rise, sim_fall = (sim_in_rise, sim_in_fall) if c["rises"] else (sim_in_fall, sim_in_rise)
        ok_r, er = within(c["want_rise"], sim_rise)
        ok_f, ef = within(c["want_fall"], sim_fall)
        detail = (f"{c['rel']}->{c['out']} at {c['slew']:.4f} ns, {c['load'] * 1000:.2f} fF: rise {sim_rise * 1000:.1f} ps sim vs "
                  f"{c['want_rise'] * 1000:.1f} table ({er:.1%}), fall {sim_fall * 1000:.1f} vs {c['want_fall'] * 1000:.1f} ({ef:.1%})")
        ok = ok_r and ok_f
        lines.append(f"{'PASS' if ok else 'FAIL'} {a.name} {c['name']} {a.corner} {detail}")
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
