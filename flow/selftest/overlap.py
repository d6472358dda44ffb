#!/usr/bin/env python3
"""Read the runs the stand-in ngspice recorded (flow/selftest/bin/ngspice) and judge them.

Usage: overlap.py LOG --bound N [--name NAME] [--bench NAME=DIR ...]
       overlap.py --flags FILE --jobs N [--name NAME]
Prints one `PASS|FAIL NAME check detail` line per check:
  bound    at most N runs at once (the most intervals [start, end] that overlap)
  benches  every --bench ran ngspice at least once (a run belongs to the bench whose DIR holds
           its working folder): the bound is not met by running nothing
  folders  no two runs at once in one working folder (ngspice writes bsim4v5.out there)
  threads  every run with OMP_NUM_THREADS=1 and `set num_threads=1` in its deck
--flags (what jobslots.mk `flags` recorded under make -jN):
  flags    a recipe and a sub-make both see -jN and JOBS=N, and make did not reset the
           jobserver (a -j set by the Makefile over the user's)
"""
import re
import argparse
import os


def runs_of(path):
    out = []
    for line in open(path):
        w = line.split()
        if len(w) >= 7 and w[0] == "RUN":
            out.append(dict(pid=w[1], t0=int(w[2]), t1=int(w[3]), cwd=os.path.realpath(w[4]),
                            omp=w[5].split("=", 1)[1], deck=w[6].split("=", 1)[1]))
    return out


def most_at_once(runs):
    ev = sorted([(r["t0"], 1) for r in runs] + [(r["t1"], -1) for r in runs], key=lambda e: (e[0], e[1]))
    now = most = 0
    for _, d in ev:
        now += d
        most = max(most, now)
    return most


def flags(path, jobs, n):
    text = open(path).read() if os.path.exists(path) else ""
    why = []
    for who in ("recipe", "submake"):
        m = re.search(r"^" + who + r" MAKEFLAGS=\[(.*)\] JOBS=(\S*)$", text, re.M)
        if not m:
            why.append(f"no {who} line")
            continue
        js = re.findall(r"(?:^|\s)-j(\d*)", m.group(1))
        if js != [str(jobs)]:
            why.append(f"{who} sees -j{',-j'.join(js) or ' none'}")
        if m.group(2) != str(jobs):
            why.append(f"{who} sees JOBS={m.group(2)}")
    if "resetting jobserver" in text:
        why.append("make reset the jobserver: " + next(l for l in text.splitlines() if "resetting jobserver" in l).strip())
    if why:
        print(f"FAIL {n} flags under make -j{jobs}: " + "; ".join(why))
    else:
        print(f"PASS {n} flags under make -j{jobs}: recipes and sub-makes see -j{jobs} and JOBS={jobs}, one jobserver")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("log", nargs="?")
    ap.add_argument("--bound", type=int)
    ap.add_argument("--name", default="jobslots")
    ap.add_argument("--bench", action="append", default=[])
    ap.add_argument("--flags")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args()
    if a.flags:
        return flags(a.flags, a.jobs, a.name)
    runs = runs_of(a.log) if os.path.exists(a.log) else []
    n = a.name
    if not runs:
        print(f"FAIL {n} bound no ngspice run recorded in {a.log}")
        return 1
    most = most_at_once(runs)
    span = (max(r["t1"] for r in runs) - min(r["t0"] for r in runs)) / 1e9
    v = "PASS" if most <= a.bound else "FAIL"
    print(f"{v} {n} bound {most} ngspice at once at most, bound {a.bound} ({len(runs)} runs in {span:.1f} s)")
    lines = []
    for b in a.bench:
        name, d = b.split("=", 1)
        d = os.path.realpath(d)
        k = sum(1 for r in runs if r["cwd"] == d or r["cwd"].startswith(d + os.sep))
        lines.append((name, k))
    if lines:
        none = [name for name, k in lines if k == 0]
        detail = ", ".join(f"{name} {k}" for name, k in lines)
        print(f"{'FAIL' if none else 'PASS'} {n} benches every bench ran ngspice ({detail})"
              + (f": none from {', '.join(none)}" if none else ""))
    shared = []
    for i, r in enumerate(runs):
        for s in runs[:i]:
            if r["cwd"] == s["cwd"] and r["t0"] < s["t1"] and s["t0"] < r["t1"]:
                shared.append(r["cwd"])
    folders = len({r["cwd"] for r in runs})
    if shared:
        print(f"FAIL {n} folders {len(shared)} pairs of runs at once in one folder, e.g. {shared[0]}")
    else:
        print(f"PASS {n} folders no two runs at once in one folder ({folders} folders)")
    bad = [r for r in runs if r["omp"] != "1" or r["deck"] != "1"]
    if bad:
        r = bad[0]
        print(f"FAIL {n} threads {len(bad)} of {len(runs)} runs not on one thread, e.g. OMP_NUM_THREADS={r['omp']}, "
              f"set num_threads=1 in deck: {r['deck']} ({r['cwd']})")
    else:
        print(f"PASS {n} threads all {len(runs)} runs with OMP_NUM_THREADS=1 and set num_threads=1")
    return 0


if __name__ == "__main__":
    main()
