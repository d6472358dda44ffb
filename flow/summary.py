#!/usr/bin/env python3
"""Add up every results file of the check and print the closing line `N passed, N failed`.

Usage: summary.py RESULTS... ; each file has lines `PASS|FAIL ...` (and `OPEN ...`: a stated
requirement an open issue names as not met yet; printed, not counted). Exits 1 on any failure
or when no test ran at all.
"""
import sys

npass = nfail = 0
for path in sys.argv[1:]:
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
print(f"{npass} passed, {nfail} failed")
sys.exit(1 if nfail or not npass else 0)
