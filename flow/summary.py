#!/usr/bin/env python3
"""Add up every results file of the check and print the closing line `N passed, N failed`.

Usage: summary.py [--since START_FILE] [--open OPEN.md] RESULTS... ; with --since, times.txt
beside START_FILE lists when each stage's results were written, from the start (the check's time
per stage); each file has lines `PASS|FAIL ...`; any other non-empty line counts as a FAIL. With --open, the
one list of figures not yet met is printed whole before the closing line (a missing list is a
FAIL). Exits 1 on any failure or when no test ran at all.
"""
import os
import sys

args = sys.argv[1:]
since = openlist = None
while args[:1] in (["--since"], ["--open"]):
    if args[0] == "--since":
        # the check's start marker: write when each stage ended into times.txt beside it
        since = args[1]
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
