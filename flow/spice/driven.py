#!/usr/bin/env python3
"""Driven delay: each cell behind the kit's own driver, ours beside the kit's.

The kit's `sky130_fd_sc_hd__buf_1` drives one input of the cell (a 0.05 ns slew, 20-80 %, at
the buffer's input), 5 fF loads the cell's output; the delay runs from the buffer's input (50 %)
to the cell's output (50 %), so an input that loads its driver heavily pays for it. Worst over
the cell's data arcs (every input whose flip flips the output with the output enabled), every
sensitising state and both edges of the input. Both cells and the buffer are Magic-extracted with
parasitic capacitance (ours from the check's set, the kit's from the kit's GDS, extracted the
same way by flow/magic/cap.sh), simulated in one ngspice run per cell and side at tt with the
kit's whole model library (the kit's MUX4 holds special_nfet_01v8 devices). The
sensitising states come from each side's own Liberty `function` and `three_state`.
Beside it each data input's capacitance, from both Liberty files.

A cell more than LIMIT slower than the kit's cell is a figure not met: a row of OPEN.md
(`driven <cell>`, flow/open_list.py), whose target is set in cells/mux/DESIGN.md, "Driven
delay"; spec/limits.toml ([gate.driven]) holds LIMIT with a delay just past it and one just inside.
Usage: driven.py --cells CELLS --netlists DIR --kit-netlists DIR --lib LIB --kit-lib LIB
                 --open OPEN.md --report FILE --work DIR [--name NAME]
"""
import argparse
import concurrent.futures as cf
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import funcsim  # noqa: E402
import jobslots  # noqa: E402
import kit  # noqa: E402
import liberty  # noqa: E402
import open_list  # noqa: E402

BUF = "sky130_fd_sc_hd__buf_1"
SLEW_NS = 0.05 / 0.6  # 20-80 % in 0.05 ns, as a full-swing ramp
LOAD_F = 5e-15
EDGE_NS = 0.3
STOP_NS = 3.0
LIMIT = 0.05  # cells/mux/DESIGN.md, Driven delay
CORNER = "tt"
# The solver's largest step; its truncation-error control takes small steps on the edges.
TMAX_PS = 50


def bool_expr(function):
    """A Liberty function as a Python expression over pin names (!, ', &, *, |, +, ^)."""
    f = function.replace("*", "&").replace("+", "|")
    f = re.sub(r"([A-Za-z_]\w*)'", r"!\1", f)
    f = re.sub(r"\)'", ")", f) if "'" in f else f
    if "'" in f:
        raise SystemExit(f"driven: cannot read function `{function}`")
    f = f.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return compile(f.strip(), function, "eval")


def cell_logic(lib_path, cell):
    """(inputs, output, function code, three_state code or None, {pin: (rise cap, fall cap)})."""
    body = liberty.load_cell(lib_path, cell)
    if body is None:
        raise SystemExit(f"driven: no cell {cell} in {lib_path}")
    ins, out, fn, tri, caps = [], None, None, None, {}
    for name, pb in liberty.groups(body, "pin"):
        d = liberty.attr(pb, "direction")
        if d == "input":
            ins.append(name)
            c = liberty.attr(pb, "capacitance")
            rc = liberty.attr(pb, "rise_capacitance") or c
            fc = liberty.attr(pb, "fall_capacitance") or c
            caps[name] = (float(rc), float(fc))
        elif d == "output":
            out = name
            fn = bool_expr(liberty.attr(pb, "function"))
            t = liberty.attr(pb, "three_state")
            tri = bool_expr(t) if t else None
    if out is None or fn is None:
        raise SystemExit(f"driven: {cell} in {lib_path} has no output function")
    return ins, out, fn, tri, caps


def arcs(ins, fn, tri):
    """(pin, {other pin: level}) for every input and sensitising state, output enabled."""
    found = []
    for p in ins:
        others = [q for q in ins if q != p]
        for levels in itertools.product((False, True), repeat=len(others)):
            env = dict(zip(others, levels))
            vals = []
            for v in (False, True):
                env[p] = v
                if tri is not None and eval(tri, {}, dict(env)):
                    break
                vals.append(eval(fn, {}, dict(env)))
            if len(vals) == 2 and vals[0] != vals[1]:
                found.append((p, {q: env[q] for q in others}))
    return found


# Most transients in one ngspice run: a deck's cost grows faster than its size (one time step
# for the whole circuit), so a MUX4's 256 go in runs of this many.
PER_RUN = 24


def simulate(cell, netlist, buf_netlist, logic, work):
    """Worst driven delay (s) of `cell` and the arc it comes from."""
    jobs = [(k, pin, state, edge) for k, (pin, state) in enumerate(arcs(logic[0], logic[2], logic[3]))
            for edge in ("rise", "fall")]
    if not jobs:
        raise SystemExit(f"driven: {cell} has no data arc in its Liberty")
    best = None
    for r in range(0, len(jobs), PER_RUN):
        got = run_part(cell, netlist, buf_netlist, logic, jobs[r:r + PER_RUN], os.path.join(work, f"run{r // PER_RUN}"))
        if best is None or got[0] > best[0]:
            best = got
    return best


def run_part(cell, netlist, buf_netlist, logic, jobs, work):
    """One ngspice run of `jobs` (index, pin, state, edge): the worst delay and its arc."""
    ins, out, fn, tri, _ = logic
    lib, temp, vdd = funcsim.CORNERS[CORNER]
    ports = funcsim.subckt_ports(netlist, cell)
    bports = funcsim.subckt_ports(buf_netlist, BUF)
    deck = [f"* driven {cell}", f".lib {kit.full_models()} {lib}", f".temp {temp}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
            f".include {netlist}", f".include {buf_netlist}"]
    meas, names = [], []
    for k, pin, state, edge in jobs:
        i = f"a{k}{edge[0]}"
        lo, hi = (0, vdd) if edge == "rise" else (vdd, 0)
        deck.append(f"V{i} {i}_in 0 PWL(0 {lo} {EDGE_NS}n {lo} {EDGE_NS + SLEW_NS:.4f}n {hi})")
        supply = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
        bconn = [supply.get(q) or {"A": f"{i}_in", "X": f"{i}_drv"}.get(q) for q in bports]
        if None in bconn:
            raise SystemExit(f"driven: {BUF} port list {bports} not understood")
        deck.append(f"XB{i} " + " ".join(bconn) + f" {BUF}")
        conn = []
        for q in ports:
            if q in supply:
                conn.append(supply[q])
            elif q == pin:
                conn.append(f"{i}_drv")
            elif q == out:
                conn.append(f"{i}_out")
            elif q in state:
                conn.append("vdd" if state[q] else "vss")
            else:
                raise SystemExit(f"driven: {cell} port {q} is neither pin nor supply")
        deck.append(f"X{i} " + " ".join(conn) + f" {cell}")
        deck.append(f"C{i} {i}_out 0 {LOAD_F}")
        half = vdd / 2
        meas.append(f".meas tran d_{i} TRIG v({i}_in) VAL={half} {edge.upper()}=1 TARG v({i}_out) VAL={half} CROSS=1")
        names.append((f"d_{i}", pin, edge, state))
    if not names:
        raise SystemExit(f"driven: {cell} has no data arc in its Liberty")
    deck += meas + [".control", "set num_threads=1", f"tran 10p {STOP_NS}n 0 {TMAX_PS}p", "quit", ".endc", ".end"]
    os.makedirs(work, exist_ok=True)
    cir = os.path.join(work, f"{cell}.cir")
    open(cir, "w").write("\n".join(deck) + "\n")
    r = jobslots.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=work, env=jobslots.ngspice_env())
    log = r.stdout + r.stderr
    open(os.path.join(work, f"{cell}.log"), "w").write(log)
    got = {}
    for m in re.finditer(r"^(d_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        got[m.group(1)] = float(m.group(2))
    missing = [n[0] for n in names if n[0] not in got]
    if missing:
        raise SystemExit(f"driven: {cell}: no delay for {len(missing)} of {len(names)} arcs ({missing[0]}; see {work}/{cell}.log)")
    worst = max(names, key=lambda n: got[n[0]])
    return got[worst[0]], worst


def verdict(judge, name, cell, ours, kit):
    ratio = ours / kit
    detail = f"{ours * 1e12:.0f} ps against the kit's {kit * 1e12:.0f} ps ({ratio:.2f}x)"
    return judge.line(name, cell, ratio <= 1 + LIMIT, f"<= {1 + LIMIT:.2f} x", f"{ratio:.2f} x", detail)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", required=True)
    ap.add_argument("--netlists", required=True, help="our extracted <cell>.cap.spice")
    ap.add_argument("--kit-netlists", required=True, help="the kit's extracted <cell>.cap.spice, buf_1 too")
    ap.add_argument("--lib", required=True, help="our Liberty at tt_025C_1v80")
    ap.add_argument("--kit-lib", required=True)
    ap.add_argument("--open", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--name", default="driven")
    a = ap.parse_args()
    cells = open(a.cells).read().split()
    a.netlists, a.kit_netlists, a.work = (os.path.abspath(x) for x in (a.netlists, a.kit_netlists, a.work))
    buf = os.path.join(a.kit_netlists, f"{BUF}.cap.spice")
    jobs = []
    for c in cells:
        k = c.replace("cf__", "sky130_fd_sc_hd__")
        jobs.append((c, os.path.join(a.netlists, f"{c}.cap.spice"), cell_logic(a.lib, c), os.path.join(a.work, "ours")))
        jobs.append((k, os.path.join(a.kit_netlists, f"{k}.cap.spice"), cell_logic(a.kit_lib, k), os.path.join(a.work, "kit")))
    with cf.ThreadPoolExecutor(max_workers=jobslots.workers(len(jobs))) as ex:
        res = list(ex.map(lambda j: simulate(j[0], j[1], buf, j[2], os.path.join(j[3], j[0])), jobs))
    judge = open_list.Judge(a.open, a.name)
    rows, lines = [], []
    for i, c in enumerate(cells):
        (d_o, arc_o), (d_k, arc_k) = res[2 * i], res[2 * i + 1]
        lines.append(verdict(judge, a.name, c, d_o, d_k))
        caps_o, caps_k = jobs[2 * i][2][4], jobs[2 * i + 1][2][4]
        cap = ", ".join(f"{p} {max(caps_o[p]) * 1e3:.2f} ({max(caps_k[p]) * 1e3:.2f})" if p in caps_k
                        else f"{p} {max(caps_o[p]) * 1e3:.2f} (-)" for p in caps_o)
        rows.append(f"| {c} | {d_o * 1e12:.0f} ({d_k * 1e12:.0f}) | {d_o / d_k:.2f} | {arc_o[1]} {arc_o[2]} | {cap} |")
    lines += judge.leftover(a.name)
    report = ["## Driven delay and input capacitance (tt)", "",
              "The kit's buf_1 drives one input (0.05 ns slew at its input), 5 fF on the output; delay from the",
              "buffer's input to the cell's output, 50 %-50 %, worst over the data arcs, their sensitising states and",
              "both edges (flow/spice/driven.py); both cells and the buffer Magic-extracted. Input capacitance: the",
              "larger of rise and fall, fF, from each side's Liberty. A cell more than 5 % slower than the kit's is a",
              "row of OPEN.md (cells/mux/DESIGN.md, Driven delay).", "",
              "| cell | driven delay ps (kit) | ours/kit | worst arc (ours) | input capacitance fF (kit) |",
              "|---|---|---|---|---|"] + rows
    open(a.report, "w").write("\n".join(report) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
