#!/usr/bin/env python3
"""Area, delay and energy of our cells beside the kit's, into reports/compare.md.

Ours: the extracted netlists with parasitics in ngspice, at 0.05 ns input slew (20-80 %) and
5 fF load: every single-input transition that switches the output is measured (50 % to 50 %);
the worst rise and fall delays are reported, and the mean internal energy of a switching
transition (supply energy less the load's C V^2 on a rising output). The kit: its Liberty
tables at the same point (bilinear interpolation), worst arc, internal power averaged over rise
and fall. Usage: compare.py --cells CELLS --netlists DIR --models DIR --gds-dir DIR --out FILE
"""
import argparse
import bisect
import concurrent.futures as cf
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import funcsim  # noqa: E402
import liberty  # noqa: E402

KIT = os.path.join(funcsim.PDK, "libs.ref/sky130_fd_sc_hd")
KIT_LIB = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
SLEW, LOAD_PF = 0.05, 0.005
SITE_UM, HEIGHT_UM = 0.46, 2.72


def crossing(t, v, level, after, rising):
    for k in range(bisect.bisect_right(t, after), len(t)):
        if k == 0:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    return None


def measure(corner, cells, work):
    lib, temp, vdd = funcsim.CORNERS[corner]
    deck = [f"* compare {corner}", f".lib {funcsim.LIB} {lib}", f".temp {temp}", "Vss vss 0 0"]
    deck += [f".include {c['netlist']}" for c in cells]
    probes, tmax = [], 0
    for c in cells:
        n, step = c["name"], c["step"]
        tmax = max(tmax, len(c["vecs"]) * step)
        deck.append(f"Vdd_{n} vdd_{n} 0 {vdd}")
        for i, p in enumerate(c["ins"]):
            deck.append(f"V{n}_{p} {n}_{p} 0 {funcsim.pwl([(v >> i) & 1 for v in c['vecs']], vdd, step)}")
        conn = []
        for port in c["ports"]:
            conn.append(f"{n}_{port}" if port in c["ins"] + c["outs"] else f"vdd_{n}" if port in ("VPWR", "VPB") else "vss")
        deck.append(f"X{n} " + " ".join(conn) + f" {n}")
        for o in c["outs"]:
            deck.append(f"C{n}_{o} {n}_{o} 0 {funcsim.LOAD_F}")
            if c["tri"]:
                # only keeps a released output defined: 1 GOhm draws no energy worth counting
                deck.append(f"R{n}_{o} {n}_{o} vss 1e9")
            probes.append(f"v({n}_{o})")
        probes.append(f"i(Vdd_{n})")
    data = os.path.join(work, f"cmp_{corner}.data")
    deck += [".control", "set num_threads=1", "set wr_singlescale", f"tran 5p {tmax}n", "wrdata " + data + " " + " ".join(probes), "quit", ".endc", ".end"]
    cir = os.path.join(work, f"cmp_{corner}.cir")
    open(cir, "w").write("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", cir], capture_output=True, cwd=work, env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE"))
    rows = [list(map(float, l.split())) for l in open(data)]
    t = [r[0] for r in rows]
    col = {p: [r[k + 1] for r in rows] for k, p in enumerate(probes)}
    out = {}
    for c in cells:
        n, step = c["name"], c["step"] * 1e-9
        rise, fall, energy = [], [], []
        for k in range(1, len(c["vecs"])):
            before, after = c["exp"][k - 1], c["exp"][k]
            for j, o in enumerate(c["outs"]):
                if before[j] in "01" and after[j] in "01" and before[j] != after[j]:
                    t0 = k * step
                    tin = t0 + funcsim.SLEW_NS * 1e-9 / 2
                    up = after[j] == "1"
                    tc = crossing(t, col[f"v({n}_{o})"], vdd / 2, t0, up)
                    if tc is None:
                        raise SystemExit(f"compare: {n} {o} did not switch at vector {k}")
                    (rise if up else fall).append(tc - tin)
                    # energy over the step, less the leakage of the quiet end of the previous step
                    cur = col[f"i(Vdd_{n})"]
                    lo, hi = bisect.bisect_left(t, t0), bisect.bisect_left(t, t0 + step)
                    idx = range(lo, hi)
                    quiet = cur[bisect.bisect_left(t, t0 - 0.2 * step):lo]
                    leak = sum(quiet) / max(1, len(quiet))
                    e = 0.0
                    for a, b in zip(idx, idx[1:]):
                        e += -((cur[a] + cur[b]) / 2 - leak) * vdd * (t[b] - t[a])
                    if up:
                        e -= funcsim.LOAD_F * vdd * vdd
                    energy.append(e)
        out[n] = (max(rise), max(fall), sum(energy) / len(energy))
    return out


def kit_numbers(kit_cell, corner):
    body = liberty.load_cell(os.path.join(KIT, "lib", KIT_LIB[corner]), kit_cell)
    if body is None:
        return None
    area = float(liberty.attr(body, "area"))
    rise = fall = None
    powers = []
    for pname, pbody in liberty.groups(body, "pin"):
        if liberty.attr(pbody, "direction") != "output":
            continue
        for _, tb in liberty.groups(pbody, "timing"):
            if (liberty.attr(tb, "timing_type") or "combinational").startswith("three_state"):
                continue
            for kind in ("cell_rise", "cell_fall"):
                g = liberty.groups(tb, kind)
                if g:
                    v = liberty.interp(liberty.table(g[0][1]), SLEW, LOAD_PF)
                    if kind == "cell_rise":
                        rise = v if rise is None else max(rise, v)
                    else:
                        fall = v if fall is None else max(fall, v)
        for _, ib in liberty.groups(pbody, "internal_power"):
            e = [liberty.interp(liberty.table(g[0][1]), SLEW, LOAD_PF) for g in (liberty.groups(ib, "rise_power"), liberty.groups(ib, "fall_power")) if g]
            if e:
                powers.append(sum(e) / len(e))
    return area, rise, fall, (max(powers) if powers else None)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--widths", required=True, help="file: cell width_um lines")
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    a.work = os.path.abspath(a.work)
    os.makedirs(a.work, exist_ok=True)
    widths = dict((l.split()[0], float(l.split()[1])) for l in open(a.widths) if l.strip())
    cells = []
    for name in open(a.cells).read().split():
        vfile = os.path.join(a.models, name + ".v")
        netlist = os.path.abspath(os.path.join(a.netlists, name + ".cap.spice"))
        ins, outs = funcsim.model_ports(vfile, name)
        vecs = funcsim.vectors(len(ins))
        exp = funcsim.expected(name, vfile, ins, outs, vecs, a.work)
        tri = any("z" in e for e in exp)
        cells.append(dict(name=name, ins=ins, outs=outs, vecs=vecs, exp=exp, netlist=netlist, tri=tri,
                          step=funcsim.TRI_STEP_NS if tri else funcsim.STEP_NS, ports=funcsim.subckt_ports(netlist, name)))
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        ours = dict(zip(("tt", "ss"), ex.map(lambda c: measure(c, cells, a.work), ("tt", "ss"))))
    lines = ["# Our cells beside sky130_fd_sc_hd", "",
             "Regenerated by `make check` (flow/spice/compare.py). Ours: Magic-extracted netlists with parasitic",
             "capacitance in ngspice (combined models), 0.05 ns input slew (20-80 %), 5 fF load; worst single-input",
             "arc, 50 %-50 %; energy = mean internal energy of a switching transition (supply energy less the",
             "load's C V^2 on rising outputs). Kit: its Liberty tables at the same point (bilinear), worst non-tri-state",
             "arc, internal power averaged over rise and fall, largest arc. tt = 25 C 1.8 V, ss = 100 C 1.6 V.", "",
             "| cell | sites (kit) | area um2 (kit) | tt rise/fall ps (kit) | ss rise/fall ps (kit) | tt energy fJ (kit) | ss energy fJ (kit) |",
             "|---|---|---|---|---|---|---|"]
    for c in cells:
        n = c["name"]
        kit = n.replace("cf__", "sky130_fd_sc_hd__")
        kt, ks = kit_numbers(kit, "tt"), kit_numbers(kit, "ss")
        w = widths[n]
        sites = round(w / SITE_UM)
        ksites = round(kt[0] / HEIGHT_UM / SITE_UM) if kt else None
        f = lambda v, k=1e12: f"{v * k:.0f}"
        fk = lambda v: "-" if v is None else f"{v * 1000:.0f}"
        ot, os_ = ours["tt"][n], ours["ss"][n]
        lines.append(
            f"| {n} | {sites} ({ksites}) | {w * HEIGHT_UM:.2f} ({kt[0]:.2f}) | {f(ot[0])}/{f(ot[1])} ({fk(kt[1])}/{fk(kt[2])}) | "
            f"{f(os_[0])}/{f(os_[1])} ({fk(ks[1])}/{fk(ks[2])}) | {ot[2] * 1e15:.1f} ({fk(kt[3])}) | {os_[2] * 1e15:.1f} ({fk(ks[3])}) |")
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
