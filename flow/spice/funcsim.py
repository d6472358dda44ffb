#!/usr/bin/env python3
"""Function of extracted cells against their Verilog models, in ngspice.

For every cell: every input combination and, from each, every single-input transition is
applied; the expected outputs come from running the cell's Verilog model in Icarus Verilog
(never typed in). The extracted netlist with parasitic capacitance is simulated at each
corner with a 5 fF load. A tri-state output is simulated twice, once with a weak (1 MOhm)
pull to each rail: where the model says `z` it must follow the pull, elsewhere it must drive
the model's level against it.

Usage: funcsim.py --cells CELLS.txt --netlists DIR --models DIR --out DIR [--corners tt,ss]
Writes OUT/results.txt (`PASS|FAIL funcsim cell corner detail`).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
import jobslots  # noqa: E402
PDK = kit.root()
LIB = kit.models()
CORNERS = {"tt": ("tt", 25, 1.8), "ss": ("ss", 100, 1.6), "ff": ("ff", -40, 1.95)}
STEP_NS = 3.0
SLEW_NS = 0.05 / 0.6  # a 20-80 % slew of 0.05 ns as a full-swing ramp
LOAD_F = 5e-15
PULL_OHM = 1e6
# A released (z) output drifts to the pull with RC ~ 1 MOhm x ~7 fF = 7 ns: tri-state cells
# get long steps; driven outputs settle well within the short ones.
TRI_STEP_NS = 30.0
# The solver's largest time step: levels are sampled 50 ps before each vector's edge (a PWL
# breakpoint, so a time point), and the truncation-error control takes small steps on the edges
# themselves; 10 ps everywhere made a MUX4 (768 vectors x 3 ns) 230 000 points per corner.
TMAX_PS = 100
# An output reads 1 above LEVEL_HIGH of VDD and 0 below LEVEL_LOW; between, x (no level: a
# mismatch whatever the model says).
LEVEL_HIGH = 0.8
LEVEL_LOW = 0.2
# A run that ends before this share of its stop time stopped early: no level for its last vectors.
RUN_END = 0.999


def model_ports(vfile, cell):
    text = open(vfile).read()
    text = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", text, flags=re.S)
    m = re.search(r"module\s+" + re.escape(cell) + r"\s*\((.*?)\);", text, re.S)
    if not m:
        raise SystemExit(f"funcsim: no module {cell} in {vfile}")
    ins = re.findall(r"input\s+(\w+)", m.group(1))
    outs = re.findall(r"output\s+(\w+)", m.group(1))
    return ins, outs


def vectors(n):
    """Every combination, each followed by every single-input flip of it."""
    seq = []
    for c in range(2 ** n):
        for i in range(n):
            seq += [c, c ^ (1 << i)]
    out = [seq[0]]
    for v in seq[1:]:
        if v != out[-1]:
            out.append(v)
    return out


def expected(cell, vfile, ins, outs, vecs, work):
    """Run the Verilog model over the vectors; one string of output values per vector."""
    tb = os.path.join(work, f"{cell}_tb.v")
    with open(tb, "w") as f:
        f.write("`timescale 1ns/1ps\nmodule tb;\n")
        f.write("".join(f"reg {p};\n" for p in ins))
        f.write("".join(f"wire {p};\n" for p in outs))
        f.write(f"{cell} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\ninitial begin\n")
        for v in vecs:
            for i, p in enumerate(ins):
                f.write(f"  {p} = {(v >> i) & 1};\n")
            f.write("  #1 $display(\"%b\", {" + ", ".join(outs) + "});\n  #1;\n")
        f.write("  $finish;\nend\nendmodule\n")
    exe = os.path.join(work, f"{cell}_tb.vvp")
    jobslots.run(["iverilog", "-o", exe, tb, vfile], check=True)
    r = jobslots.run(["vvp", "-n", exe], check=True, capture_output=True, text=True)
    lines = [l.strip().lower() for l in r.stdout.splitlines() if re.fullmatch(r"[01xz]+", l.strip().lower())]
    if len(lines) != len(vecs):
        raise SystemExit(f"funcsim: model of {cell} gave {len(lines)} results for {len(vecs)} vectors")
    return lines


def subckt_ports(path, cell):
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise SystemExit(f"funcsim: no .subckt {cell} in {path}")


def pwl(vals, vdd, step):
    pts = ["0", f"{vals[0] * vdd}"]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = k * step
            pts += [f"{t}n", f"{vals[k - 1] * vdd}", f"{t + SLEW_NS:.4f}n", f"{vals[k] * vdd}"]
    return "PWL(" + " ".join(pts) + ")"


def simulate(corner, cells, work):
    """One ngspice run at `corner` for `cells`; returns {(cell, out, pull): samples}, VDD."""
    lib, temp, vdd = CORNERS[corner]
    deck = [f"* funcsim {corner}", f".lib {LIB} {lib}", f".temp {temp}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    probes = []
    tmax = 0
    for c in cells:
        deck.append(f".include {c['netlist']}")
    for c in cells:
        name, ins, outs, vecs = c["name"], c["ins"], c["outs"], c["vecs"]
        tmax = max(tmax, len(vecs) * c["step"])
        tri = c["tri"]
        for pull in (["hi", "lo"] if tri else ["none"]):
            inst = f"{name}_{pull}"
            for i, p in enumerate(ins):
                deck.append(f"V{inst}_{p} {inst}_{p} 0 {pwl([(v >> i) & 1 for v in vecs], vdd, c['step'])}")
            conn = []
            for port in c["ports"]:
                if port in ins or port in outs:
                    conn.append(f"{inst}_{port}")
                elif port in ("VPWR", "VPB"):
                    conn.append("vdd")
                elif port in ("VGND", "VNB"):
                    conn.append("vss")
                else:
                    raise SystemExit(f"funcsim: {name} port {port} is neither pin nor supply")
            deck.append(f"X{inst} " + " ".join(conn) + f" {name}")
            for o in outs:
                deck.append(f"C{inst}_{o} {inst}_{o} 0 {LOAD_F}")
                if pull != "none":
                    deck.append(f"R{inst}_{o} {inst}_{o} {'vdd' if pull == 'hi' else 'vss'} {PULL_OHM}")
                probes.append((name, o, pull, f"{inst}_{o}"))
    data = os.path.join(work, f"{corner}.data")
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 10p {tmax}n 0 {TMAX_PS}p",
             "wrdata " + data + " " + " ".join(f"v({p[3]})" for p in probes), "quit", ".endc", ".end"]
    cir = os.path.join(work, f"{corner}.cir")
    open(cir, "w").write("\n".join(deck) + "\n")
    r = jobslots.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=work, env=jobslots.ngspice_env())
    open(os.path.join(work, f"{corner}.log"), "w").write(r.stdout + r.stderr)
    if not os.path.exists(data):
        raise SystemExit(f"funcsim: ngspice {corner} wrote no data (see {work}/{corner}.log)")
    rows = [l.split() for l in open(data)][1:]
    t = [float(r[0]) for r in rows]
    if not ran_to_end(t[-1] if t else 0.0, tmax * 1e-9):
        # a run that stopped early has no level for the last vectors: no verdict, not a PASS
        raise SystemExit(f"funcsim: ngspice {corner} stopped at {t[-1] if t else 0:g} s of {tmax} ns (see {work}/{corner}.log)")
    res = {}
    for k, (name, o, pull, _) in enumerate(probes):
        res[(name, o, pull)] = (t, [float(r[k + 1]) for r in rows])
    return res, vdd


def sample(tv, at):
    t, v = tv
    lo, hi = 0, len(t) - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if t[mid] < at:
            lo = mid + 1
        else:
            hi = mid
    return v[lo]


def ran_to_end(t_end, t_stop):
    """A transient that reached RUN_END of its stop time ran to its end (the last point ngspice
    writes may fall a rounding short of the stop time)."""
    return t_end >= RUN_END * t_stop


def level(x, vdd):
    """An output's logic level: 1 above LEVEL_HIGH of VDD, 0 below LEVEL_LOW, x between."""
    return "1" if x > LEVEL_HIGH * vdd else "0" if x < LEVEL_LOW * vdd else "x"


def vector_ok(want, pull, x, vdd):
    """(matches, level read) of one sampled output `x` against the model's `want` (0, 1, x or z):
    a released (z) output must follow its pull (hi or lo) to that level; an x never matches."""
    got = level(x, vdd)
    return got == (("1" if pull == "hi" else "0") if want == "z" else want) and want != "x", got


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--name", default="funcsim")
    ap.add_argument("--jobs", type=int, default=None, help="workers without make's jobserver (default: JOBS, else the cores)")
    a = ap.parse_args()
    jobslots.configure(a.jobs)
    os.makedirs(a.out, exist_ok=True)
    work = os.path.abspath(a.out)
    cells = []
    for name in open(a.cells).read().split():
        vfile = os.path.join(a.models, name + ".v")
        netlist = os.path.abspath(os.path.join(a.netlists, name + ".cap.spice"))
        ins, outs = model_ports(vfile, name)
        vecs = vectors(len(ins))
        exp = expected(name, vfile, ins, outs, vecs, work)
        tri = any("z" in e for e in exp)
        cells.append(dict(name=name, ins=ins, outs=outs, vecs=vecs, exp=exp, netlist=netlist, tri=tri,
                          step=TRI_STEP_NS if tri else STEP_NS, ports=subckt_ports(netlist, name)))
    lines = []
    corners = a.corners.split(",")
    # One deck per cell and corner, side by side: each deck runs only as long as its own
    # vectors and at its own time steps (one deck for all cells ran every cell for the
    # longest one's time).
    jobs = [(corner, c) for corner in corners for c in cells]

    def one(job):
        # one folder per cell and corner: ngspice writes fixed-name files (bsim4v5.out) there
        corner, c = job
        sub = os.path.join(work, c["name"], corner)
        os.makedirs(sub, exist_ok=True)
        return simulate(corner, [c], sub)

    # in job slots shared with make (flow/jobslots.py): make -jN bounds these runs too
    done = jobslots.map(one, jobs)
    sims = {}
    for (corner, _), (res, vdd) in zip(jobs, done):
        sims.setdefault(corner, ({}, vdd))[0].update(res)
    for corner in corners:
        res, vdd = sims[corner]
        for c in cells:
            bad = []
            for k, v in enumerate(c["vecs"]):
                at = (k + 1) * c["step"] * 1e-9 - 0.05e-9
                for j, o in enumerate(c["outs"]):
                    want = c["exp"][k][j]
                    pulls = [p for (n, oo, p) in res if n == c["name"] and oo == o]
                    for p in pulls:
                        ok, got = vector_ok(want, p, sample(res[(c["name"], o, p)], at), vdd)
                        if not ok:
                            bad.append(f"vector {k} ({v:0{len(c['ins'])}b} on {''.join(reversed(c['ins']))}) {o}: model {want}, circuit {got} (pull {p})")
            n = len(c["vecs"])
            if bad:
                lines.append(f"FAIL {a.name} {c['name']} {corner} {len(bad)} of {n} vectors differ: {bad[0]}")
            else:
                lines.append(f"PASS {a.name} {c['name']} {corner} {n} vectors match the Verilog model")
    open(os.path.join(a.out, "results.txt"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
