#!/usr/bin/env python3
"""The cost of characterisation and of the check: a benchmark, not a test (`make bench`).

Characterises every corner, one at a time, with the library's own commands (single-height cells:
`crossfinger liberty`; double-height: flow/spice/cmpffe_lib.py), each with the workers make's
slots give it, and prints the wall and CPU time of each; then the check's time per stage from
the last `make check` here (build/check/stages.txt, written by flow/summary.py). The Liberty
files it writes go to --work, never to lib/.

Usage: bench.py --cf CROSSFINGER --models LIB --cells DIR --widths FILE --double DIR --double-lef FILE
                --work DIR [--corners tt_025C_1v80,...] [--only CELL,...] [--stages build/check/stages.txt]
(--only: the single-height cells to characterise, default all.) A characterisation that fails
stops the bench, naming the command and its log.
"""
import argparse
import os
import resource
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, FLOW)
import kit  # noqa: E402


def timed(cmd, log):
    """(wall s, CPU s of the command and everything it waited for); stops on a failed run."""
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    wall = time.monotonic() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if rc:
        sys.exit(f"bench: {' '.join(os.path.basename(x) if k == 0 else x for k, x in enumerate(cmd[:3]))} ... "
                 f"exit {rc} (see {log})")
    return wall, (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)


def main():
    ap = argparse.ArgumentParser()
    for k in ("cf", "models", "cells", "widths", "double", "double-lef", "work"):
        ap.add_argument("--" + k, required=True)
    ap.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95")
    ap.add_argument("--only", default=None, help="single-height cells (crossfinger liberty --only)")
    ap.add_argument("--stages", default="build/check/stages.txt")
    a = ap.parse_args()
    kit.root()  # a missing kit stops the bench here, in one line
    os.makedirs(a.work, exist_ok=True)
    jobs = os.environ.get("JOBS", str(os.cpu_count()))
    rows = []
    for c in a.corners.split(","):
        single = timed([a.cf, "liberty", "--netlists", a.cells, "--widths", a.widths, "--corner", c,
                        "--models", a.models, "--out", os.path.join(a.work, f"single_{c}.lib"),
                        "--work", os.path.join(a.work, f"single_{c}")] + (["--only", a.only] if a.only else []),
                       os.path.join(a.work, f"single_{c}.log"))
        double = timed([sys.executable, os.path.join(FLOW, "spice/cmpffe_lib.py"), "--netlists", "cells/cmpffe",
                        "--bias-netlist", os.path.join(a.double, "cf__cmbias_1.cap.spice"),
                        "--ff-netlist", os.path.join(a.double, "cf__cmpffe_1.cap.spice"), "--lef", a.double_lef,
                        "--corner", c, "--out", os.path.join(a.work, f"double_{c}.lib"),
                        "--work", os.path.join(a.work, f"double_{c}")], os.path.join(a.work, f"double_{c}.log"))
        rows.append((c, single, double))
        print(f"bench: {c}: single-height {single[0]:.1f} s wall, {single[1]:.1f} s CPU; "
              f"double-height {double[0]:.1f} s wall, {double[1]:.1f} s CPU", file=sys.stderr)
    print(f"characterisation, one corner at a time, up to {jobs} workers (JOBS), on {os.cpu_count()} cores:")
    print(f"{'corner':<14} {'single wall s':>13} {'single CPU s':>13} {'double wall s':>13} {'double CPU s':>13}")
    tot = [0.0] * 4
    for c, s, d in rows:
        vals = (s[0], s[1], d[0], d[1])
        tot = [x + y for x, y in zip(tot, vals)]
        print(f"{c:<14} " + " ".join(f"{v:13.1f}" for v in vals))
    print(f"{'all corners':<14} " + " ".join(f"{v:13.1f}" for v in tot))
    print()
    if os.path.exists(a.stages):
        print(f"the check's time per stage ({a.stages}, from the last make check here, "
              f"written {time.strftime('%Y-%m-%d %H:%M', time.localtime(os.stat(a.stages).st_mtime))}):")
        print(open(a.stages).read().rstrip("\n"))
    else:
        print(f"the check's time per stage: {a.stages} not found (make check writes it)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
