#!/usr/bin/env python3
"""Cell specs that `crossfinger cell SPEC --out DIR` must refuse or build, from a case folder
(case.toml: [[spec]] file, fault, expect). Each spec is run by the tool itself:
  expect `refused, naming X ...`: exit non-zero, nothing written at DIR, the message naming X (or,
      where the case allows `(or: <words>)`, those words);
  expect `built ... with pins A B ...`: exit 0 and the reference netlist's .subckt with those pins.

Usage: spec_case.py CASE_DIR --cf target/release/crossfinger --work DIR
Prints `PASS|FAIL case <case> <spec name> ...` per spec.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib


def refused(name, out, r, expect):
    """Verdict words on a spec that must be refused."""
    m = re.search(r"naming (?:the duplicate pin )?(\w+)", expect)
    alt = re.search(r"\(or: ([^)]+)\)", expect)
    msg = (r.stderr.strip().splitlines() or [""])[-1]
    names = (re.search(rf"\b{re.escape(m.group(1))}\b", msg) if m else None) or \
        (alt and alt.group(1).replace("a cell with ", "") in msg)
    why = []
    if r.returncode == 0:
        why.append("exit 0")
    if os.path.exists(out) or os.path.exists(out + ".partial"):
        why.append(f"{out} written")
    if not names:
        why.append(f"the message does not name {m.group(1) if m else '?'}")
    return (not why), f"exit {r.returncode}, {'; '.join(why) or 'nothing written'}: {msg}"


def built(name, out, r, expect):
    """Verdict words on a spec that must build, with the pins the case lists."""
    pins = re.search(r"with pins ((?:\w+ ?)+)", expect)
    ref = os.path.join(out, "ref", name + ".spice")
    head = ""
    if os.path.exists(ref):
        head = next((l for l in open(ref) if l.lower().startswith(".subckt")), "")
    got = head.split()[2:]
    missing = [p for p in (pins.group(1).split() if pins else []) if p not in got]
    ok = r.returncode == 0 and head and not missing
    return ok, f"exit {r.returncode}, `{head.strip()}`" + (f"; missing pins {' '.join(missing)}" if missing else "")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("case")
    ap.add_argument("--cf", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    case = os.path.basename(os.path.normpath(a.case))
    path = os.path.join(a.case, "case.toml")
    if not os.path.isfile(path):
        print(f"FAIL case {case} no case at {path}")
        return 0
    with open(path, "rb") as f:
        specs = tomllib.load(f).get("spec", [])
    shutil.rmtree(a.work, ignore_errors=True)
    os.makedirs(a.work)
    lines = []
    for s in specs:
        name = os.path.splitext(s["file"])[0]
        out = os.path.join(a.work, name)
        r = subprocess.run([a.cf, "cell", os.path.join(a.case, s["file"]), "--out", out], capture_output=True, text=True)
        judge = refused if s.get("expect", "").startswith("refused") else built
        ok, said = judge(name, out, r, s.get("expect", ""))
        lines.append(f"{'PASS' if ok else 'FAIL'} case {case} {name} {s.get('expect', '')}: {said}")
    if not specs:
        lines.append(f"FAIL case {case} no [[spec]] in {path}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
