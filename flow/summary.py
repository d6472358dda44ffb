#!/usr/bin/env python3
"""Add up every results file of the check and print the closing line `N passed, N failed`.

Usage: summary.py [--since START_FILE] RESULTS... ; with --since, times.txt beside START_FILE
lists when each stage's results were written, from the start (the check's time per stage); each file has lines `PASS|FAIL ...` (and `OPEN ...`: a stated
requirement an open issue names as not met yet; printed, not counted). Exits 1 on any failure
or when no test ran at all.
"""
import os
import sys

args = sys.argv[1:]
since = None
if args[:1] == ["--since"]:
    # the check's start marker: write when each stage ended into times.txt beside it
    since, args = args[1], args[2:]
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
        elif l.startswith("OPEN"):
            # a stated requirement known not to be met (named in an open issue): shown, not counted
            print(l)
if since:
    t0 = os.stat(since).st_mtime
    ends = sorted((os.stat(p).st_mtime - t0, p) for p in args if os.path.exists(p))
    open(os.path.join(os.path.dirname(since), "times.txt"), "w").write(
        "".join(f"{int(t) // 60:3d} min {int(t) % 60:02d} s  {p}\n" for t, p in ends))
print(f"{npass} passed, {nfail} failed")
sys.exit(1 if nfail or not npass else 0)
