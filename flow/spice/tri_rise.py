#!/usr/bin/env python3
"""Tri-state cells' quick A->Z rise/fall bench (cells/mux/DESIGN.md, "Tri-state cells"): tt 27C 1.8V, input 0.05ns 20-80 slew (0.0833 ns linear ramp), 5 fF.
Usage: tri_rise.py NETLIST[:CELL[:LABEL]] ...   (enable pins held enabled: TE=1, TE_B=0)"""
import os, re, subprocess, sys, tempfile
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
corner = os.environ.get("CORNER", "tt"); vdd = float(os.environ.get("VDD", "1.8")); temp = os.environ.get("TEMP", "27")
load = os.environ.get("LOAD", "5f")
tr = 0.05 / 0.6
lines = ["* tri bench", f".lib {kit.models()} {corner}", f".temp {temp}",
         f"VDD vdd 0 {vdd}", "VGND vss 0 0",
         f"VIN a 0 pulse(0 {vdd} 1n {tr}n {tr}n 2n 4n)", f"VHI hi 0 {vdd}", "VLO lo 0 0"]
meas = []
d = tempfile.mkdtemp()
for k, arg in enumerate(sys.argv[1:]):
    parts = arg.split(":"); path = parts[0]
    text = open(path).read()
    subs = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    cell = parts[1] if len(parts) > 1 and parts[1] else subs[-1][0]
    ports = [p for c, p in subs if c == cell][0].split()
    label = parts[2] if len(parts) > 2 else f"{os.path.basename(path)}"
    m = {"A": "a", "TE": "hi", "TE_B": "lo", "VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd", "Z": f"z{k}"}
    uniq = f"{cell}_v{k}"
    tmp = f"{d}/inc_{k}.sp"
    open(tmp, "w").write(re.sub(rf"\b{cell}\b", uniq, text))
    lines.append(f".include {tmp}")
    lines.append(f"X{k} " + " ".join(m[p] for p in ports) + f" {uniq}")
    lines.append(f"CL{k} z{k} 0 {load}")
    meas.append((k, label, cell))
lines.append(".tran 1p 6n")
ctl = [".control", "set num_threads=1", "run"]  # one thread per ngspice run
h = vdd / 2
for k, label, cell in meas:
    # A falls at 3n -> Z rises (inverting) ; for ebuf A rises at 1n -> Z rises
    ctl.append(f"meas tran r1_{k} trig v(a) val={h} rise=1 targ v(z{k}) val={h} cross=1")
    ctl.append(f"meas tran r2_{k} trig v(a) val={h} fall=1 targ v(z{k}) val={h} cross=2")
ctl += ["quit", ".endc", ".end"]

open(f"{d}/b.sp", "w").write("\n".join(lines + ctl) + "\n")
# in its own folder (ngspice writes bsim4v5.out there), one OpenMP thread
out = subprocess.run(["ngspice", "-b", f"{d}/b.sp"], capture_output=True, text=True, cwd=d,
                     env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")).stdout
vals = dict(re.findall(r"^(r[12]_\d+)\s*=\s*(\S+)", out, re.M))
for k, label, cell in meas:
    a = float(vals.get(f"r1_{k}", "nan")) * 1e12; b = float(vals.get(f"r2_{k}", "nan")) * 1e12
    # inverting: A rise -> Z fall (r1), A fall -> Z rise (r2); ebuf: opposite
    inv = "ebuf" not in cell
    rise, fall = (b, a) if inv else (a, b)
    print(f"{label:40s} rise {rise:6.1f} ps  fall {fall:6.1f} ps")
