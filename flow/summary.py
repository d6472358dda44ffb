#!/usr/bin/env python3
"""Add up every results file of the check and print the closing line `N passed, N failed`.

Usage: summary.py [--since START_FILE] [--stages LOG] [--open OPEN.md] RESULTS... ; with --since,
times.txt beside START_FILE lists when each stage's results were written, from the start; with
--stages, stages.txt beside it gives each stage's start, end, wall and CPU time from the log the
check's shell wrote (flow/stage_shell.sh; `make bench` prints it). Each results file has lines
`PASS|FAIL ...`; any other non-empty line counts as a FAIL. With --open, the
one list of figures not yet met is printed whole before the closing line (a missing list is a
FAIL). Exits 1 on any failure or when no test ran at all.
"""
import os
import sys

def stage_of(target):
    """The stage a recipe's target belongs to: its path under build/check less `/results.txt`
    (`cells`, `liberty/tt_025C_1v80.lib`, `cmpffe/extracted.txt`), or the target itself
    outside it (the build)."""
    if "build/check/" not in target:
        return target
    t = target.split("build/check/", 1)[1]
    return t[: -len("/results.txt")] if t.endswith("/results.txt") else t


def write_stages(log, t0, out):
    """stages.txt: per stage, when it started and ended (from the check's start), wall, CPU."""
    st = {}
    for line in open(log):
        w = line.rstrip("\n").split("\t")
        if len(w) != 4:
            continue
        name = stage_of(w[0])
        a, b, c = float(w[1]) - t0, float(w[2]) - t0, float(w[3])
        s0, s1, cpu, n = st.get(name, (a, b, 0.0, 0))
        st[name] = (min(s0, a), max(s1, b), cpu + c, n + 1)
    mmss = lambda t: f"{int(t) // 60:3d}:{int(t) % 60:02d}"
    rows = [f"{'stage (end - start: span s)':<32} {'start':>6} {'end':>6} {'span s':>7} {'CPU s':>7} lines"]
    for name, (a, b, cpu, n) in sorted(st.items(), key=lambda kv: kv[1][0]):
        rows.append(f"{name:<32} {mmss(a):>6} {mmss(b):>6} {b - a:7.1f} {cpu:7.1f} {n:5d}")
    total = sum(v[2] for v in st.values())
    rows.append(f"{'all stages':<32} {'':>6} {mmss(max((v[1] for v in st.values()), default=0)):>6} "
                f"{max((v[1] for v in st.values()), default=0):7.1f} {total:7.1f}")
    open(out, "w").write("\n".join(rows) + "\n")


args = sys.argv[1:]
since = openlist = stages = None
while args[:1] in (["--since"], ["--open"], ["--stages"]):
    if args[0] == "--since":
        # the check's start marker: write when each stage ended into times.txt beside it
        since = args[1]
    elif args[0] == "--stages":
        stages = args[1]
    else:
        openlist = args[1]
    args = args[2:]
npass = nfail = 0
for path in args:
    try:
        lines = open(path).read().splitlines()
    except OSError:
        print(f"FAIL check {path}: results missing (a stage did not run)")
        nfail += 1
        continue
    for l in lines:
        if l.startswith("PASS"):
            npass += 1
        elif l.startswith("FAIL"):
            nfail += 1
            print(l)
        elif l.strip():
            # nothing is skipped: a line that is neither PASS nor FAIL is a fault of its stage
            nfail += 1
            print(f"FAIL check {path}: a line neither PASS nor FAIL: {l[:200]}")
if since:
    t0 = os.stat(since).st_mtime
    ends = sorted((os.stat(p).st_mtime - t0, p) for p in args if os.path.exists(p))
    open(os.path.join(os.path.dirname(since), "times.txt"), "w").write(
        "".join(f"{int(t) // 60:3d} min {int(t) % 60:02d} s  {p}\n" for t, p in ends))
    if stages and os.path.exists(stages):
        write_stages(stages, t0, os.path.join(os.path.dirname(since), "stages.txt"))
if openlist:
    try:
        text = open(openlist).read()
        print(f"---- {openlist}: the figures not yet met (stage open judges it) ----")
        print(text.rstrip("\n"))
        print(f"---- end of {openlist} ----")
    except OSError as e:
        print(f"FAIL check {openlist}: {e.strerror}")
        nfail += 1
print(f"{npass} passed, {nfail} failed")
sys.exit(1 if nfail or not npass else 0)
