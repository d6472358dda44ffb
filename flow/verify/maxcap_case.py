#!/usr/bin/env python3
"""An independent case of max_capacitance (case.toml: corner, tolerance, [[reference]] cell, pin,
max_capacitance_pF; [[damaged]] what; [[control]]), judged by the verifier's own code
(flow/verify/verify_lib.py, group `limits`):
  reference  the check's simulated load (its detail file) within the case's tolerance of the
             case's value, and the committed Liberty's within it too;
  damaged    a copy of the check's Liberty at the case's corner, max_capacitance scaled as the
             words say (`every max_capacitance ... multiplied by F`, `<cell>'s max_capacitance
             alone multiplied by F`), judged by verify_lib (its other simulations from the check's
             run through --cache): the limits verdict of each cell scaled must fail, no other;
  control    the check's own verdicts at that corner: every limits verdict PASS.

Usage: maxcap_case.py CASE_DIR --lib-dir DIR --check-dir DIR --netlists DIR --work DIR
(--lib-dir: the check's Liberty files; --check-dir: its libverify results and detail files)
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import damage  # noqa: E402
import verify_lib  # noqa: E402


def copies(what, cells):
    """(cells scaled, factor) the case's words make."""
    m = re.search(r"every max_capacitance .*multiplied by ([\d.]+)", what)
    if m:
        return cells, float(m.group(1))
    m = re.search(r"(cf__\w+)'s max_capacitance alone multiplied by ([\d.]+)", what)
    if m:
        return [m.group(1)], float(m.group(2))
    return None, None


def limits_verdicts(path, name):
    """{cell: PASS|FAIL} of the limits lines of a verify_lib results file."""
    out = {}
    for line in open(path).read().splitlines():
        w = line.split()
        if len(w) > 4 and w[1] == name and w[4] == "limits":
            out[w[2]] = w[0]
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("case")
    ap.add_argument("--lib-dir", required=True)
    ap.add_argument("--check-dir", required=True)
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    name = os.path.basename(os.path.normpath(a.case))
    with open(os.path.join(a.case, "case.toml"), "rb") as f:
        c = tomllib.load(f)
    corner = next(k for k in verify_lib.CORNERS if k.startswith(c["corner"].split("_")[0]))
    tol = c.get("tolerance", 0.05)
    lib = os.path.join(a.lib_dir, f"{corner}.lib")
    detail = os.path.join(a.check_dir, f"detail_{corner}.json")
    text = open(lib).read()
    sims = {(x["cell"], x["arc"]): x for x in json.load(open(detail))["checks"] if x.get("type") == "max_capacitance"}
    lines = []
    for r in c.get("reference", []):
        x = sims.get((r["cell"], r["pin"]))
        want = r["max_capacitance_pF"]
        if x is None or "sim" not in x:
            lines.append(f"FAIL case {name} reference {r['cell']} {r['pin']} the check simulated no max_capacitance of it")
            continue
        ok = abs(x["sim"] - want) <= tol * want and abs(x["lib"] - want) <= tol * want
        lines.append(f"{'PASS' if ok else 'FAIL'} case {name} reference {r['cell']} {r['pin']} the check's simulated "
                     f"{x['sim'] * 1000:.2f} fF and its Liberty's {x['lib'] * 1000:.2f} fF against the case's {want * 1000:.2f} fF "
                     f"(within {tol:.0%})")
    own = limits_verdicts(os.path.join(a.check_dir, f"{corner}.txt"), "libverify")
    bad = sorted(k for k, v in own.items() if v != "PASS")
    lines.append(f"{'PASS' if own and not bad else 'FAIL'} case {name} control the committed Liberty: limits of "
                 f"{len(own)} cells " + (f"FAIL on {', '.join(bad)}" if bad else "all PASS"))
    cells = sorted(own)
    os.makedirs(a.work, exist_ok=True)
    for k, d in enumerate(c.get("damaged", [])):
        which, factor = copies(d["what"], cells)
        if which is None:
            lines.append(f"FAIL case {name} damaged {k + 1} `{d['what']}` says nothing this script makes")
            continue
        new = text
        for cell in which:
            for out in sorted(arc for c_, arc in sims if c_ == cell):
                new = damage.scale_attr(new, cell, out, "max_capacitance", factor)
        tag = f"damaged_{k + 1}"
        path = os.path.join(a.work, tag + ".lib")
        open(path, "w").write(new)
        res = os.path.join(a.work, tag + ".txt")
        subprocess.run([sys.executable, os.path.join(HERE, "verify_lib.py"), "--lib", path, "--corner", corner,
                        "--netlists", a.netlists, "--work", os.path.join(a.work, tag), "--out", res,
                        "--cells", ",".join(which), "--cache", detail, "--name", tag], capture_output=True, text=True)
        got = limits_verdicts(res, tag) if os.path.exists(res) else {}
        missed = [x for x in which if got.get(x) != "FAIL"]
        lines.append(f"{'PASS' if not missed else 'FAIL'} case {name} damaged {k + 1} {d['what'][:70]}: "
                     + (f"limits FAIL on each of {len(which)} ({', '.join(which[:4])}{', ...' if len(which) > 4 else ''})"
                        if not missed else f"NOT caught on {', '.join(missed)}"))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
