#!/usr/bin/env python3
"""The cut model library against the kit's own: the same numbers, digit for digit.

Every bench and the characteriser load the kit's combined library cut to our devices
(`crossfinger models`, $CF_MODELS): ngspice reads it in ~0.1 s instead of ~4 s. This check runs
one deck on both at each corner and compares every number it writes: the operating point (every
node and supply current) and the whole transient of a MUX2 switching (output and supply current
at every time point, 9 digits), the circuit schematic `cells/mux/cf__mux2_1.spice` (both devices).

Usage: models_check.py --cut FILE --work DIR --out RESULTS [--corners tt,ss,ff] [--name models]
Lines: `PASS NAME corner ...` or `FAIL NAME corner ...` (the first differing value named, or
ngspice's error on either library).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kit  # noqa: E402
import jobslots  # noqa: E402
import funcsim  # noqa: E402

CELL = "cf__mux2_1"
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../cells/mux/cf__mux2_1.spice")


def deck(lib, corner, netlist, folder):
    models, temp, vdd = funcsim.CORNERS[corner]
    ports = next(l.split()[2:] for l in open(netlist) if l.lower().startswith(".subckt") and l.split()[1] == CELL)
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    conn = " ".join(net.get(p, p.lower()) for p in ports)
    return [f"* models check {corner}", f".lib {lib} {models}", f".include {os.path.abspath(netlist)}", f".temp {temp}",
            f"Vdd vdd 0 {vdd}", f"Va0 a0 0 PWL(0 0 1n 0 1.05n {vdd})", "Va1 a1 0 0",
            f"Vs s 0 PWL(0 0 2n 0 2.1n {vdd})", f"X1 {conn} {CELL}", "C1 x 0 5f",
            ".control", "set num_threads=1", "op", f"wrdata {folder}/op.txt all",
            "tran 10p 3n", f"wrdata {folder}/tran.txt v(x) i(Vdd)",
            "quit", ".endc", ".end"]


def simulate(lib, corner, netlist, folder):
    """The numbers the deck writes on `lib`, or the reason there are none."""
    os.makedirs(folder, exist_ok=True)
    for f in ("op.txt", "tran.txt"):
        if os.path.exists(os.path.join(folder, f)):
            os.remove(os.path.join(folder, f))
    cir = os.path.join(folder, "check.cir")
    open(cir, "w").write("\n".join(deck(lib, corner, netlist, folder)) + "\n")
    r = jobslots.run(["ngspice", "-b", cir], capture_output=True, text=True, cwd=folder, env=jobslots.ngspice_env())
    log = r.stdout + r.stderr
    open(os.path.join(folder, "check.log"), "w").write(log)
    nums = {}
    for f in ("op.txt", "tran.txt"):
        p = os.path.join(folder, f)
        if not os.path.exists(p):
            why = next((l.strip() for l in log.splitlines() if re.search(r"error|unknown|could not", l, re.I)), "no output")
            return None, f"ngspice wrote no {f} (exit {r.returncode}): {why}"
        nums[f] = open(p).read().split()
    return nums, None


def first_difference(ref, got):
    """Why two lists of printed values (9 digits) are not the same, or None: every value must be
    equal to its last digit (spec/limits.toml, [gate.models])."""
    if len(ref) != len(got):
        return f"{len(got)} values on the cut library, {len(ref)} on the kit's"
    for k, (x, y) in enumerate(zip(ref, got)):
        if x != y:
            return f"value {k} differs: kit {x}, cut {y}"
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cut", required=True, help="the cut model library (crossfinger models)")
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--netlist", default=NETLIST)
    ap.add_argument("--name", default="models")
    a = ap.parse_args()
    full = kit.full_models()
    cut = os.path.abspath(a.cut)
    lines = []
    corners = a.corners.split(",")

    def one(corner):
        ref, why_ref = simulate(full, corner, a.netlist, os.path.join(os.path.abspath(a.work), corner, "kit"))
        got, why_cut = simulate(cut, corner, a.netlist, os.path.join(os.path.abspath(a.work), corner, "cut"))
        if ref is None:
            return f"FAIL {a.name} {corner} on the kit's library: {why_ref}"
        if got is None:
            return f"FAIL {a.name} {corner} on the cut library {cut}: {why_cut}"
        for f in ("op.txt", "tran.txt"):
            why = first_difference(ref[f], got[f])
            if why:
                return f"FAIL {a.name} {corner} {f}: {why}"
        return (f"PASS {a.name} {corner} the cut library prints the kit's numbers: {len(ref['op.txt'])} operating-point "
                f"and {len(ref['tran.txt'])} transient values identical")

    lines = jobslots.map(one, corners)
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(l.startswith("PASS") for l in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
