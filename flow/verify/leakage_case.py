#!/usr/bin/env python3
"""An independent case of Liberty leakage: its entries re-measured on the check's extraction, and
the Liberty's value of each state judged against that measurement.

A case folder holds `case.toml`: corner (a Liberty corner name), gmin_S, tolerance (relative), and
one [[entry]] per leakage state: cell, when (a boolean expression of the cell's inputs; & | ! and
spaces as in Liberty), expect_nW (the case's open-output operating point) and liberty_nW (what the
Liberty said when the case was written).

Gates (`case <folder name> ...`):
  reproduce <cell> <when>   the state's operating point here (the cell alone, every output open,
                            the case's gmin; flow/verify/verify_lib.py's deck) gives the case's
                            expect_nW within its tolerance
  judged <cell> <when>      the Liberty's leakage_power of that state (the group whose `when`
                            holds in the same input states) lies within the tolerance of the
                            value measured here, and the check's own verdict on the cell's
                            leakage (stage libverify) is there
  d_case / c_case ...       the Liberty's value as the case found it (liberty_nW) must fail;
                            the measured value moved just past (must fail) and just inside (must
                            pass) the tolerance, either side, on the first entry

Usage: leakage_case.py --case DIR --lib-dir DIR --netlists DIR --check-dir DIR --out FILE [--work DIR]
(the Liberty <lib-dir>/<corner>.lib and stage libverify's <check-dir>/<corner>.txt, at the case's corner)
"""
import argparse
import itertools
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import verify_lib  # noqa: E402
import jobslots  # noqa: E402 (flow/, on the path through verify_lib)


class CaseError(Exception):
    pass


def read_case(folder):
    path = os.path.join(folder, "case.toml")
    if not os.path.isfile(path):
        raise CaseError(f"no case at {path}")
    with open(path, "rb") as f:
        case = tomllib.load(f)
    if case.get("corner") not in verify_lib.CORNERS:
        raise CaseError(f"{path}: corner {case.get('corner')!r}, not one of {', '.join(verify_lib.CORNERS)}")
    for k in ("gmin_S", "tolerance"):
        if not isinstance(case.get(k), float):
            raise CaseError(f"{path}: {k} missing or not a number")
    entries = case.get("entry", [])
    for e in entries:
        for k in ("cell", "when", "expect_nW", "liberty_nW"):
            if k not in e:
                raise CaseError(f"{path}: an [[entry]] without {k}")
    if not entries:
        raise CaseError(f"{path}: no [[entry]]")
    return case


def liberty_when(expr):
    """A case's `A & !TE_B` in the reader's syntax (verify_lib.evaluate takes & and * alike)."""
    return re.sub(r"\s+", "", expr)


def states_of(cell, when):
    """The input states (sorted (pin, level) tuples) in which `when` holds."""
    out = []
    for bits in itertools.product([False, True], repeat=len(cell["inputs"])):
        st = dict(zip(cell["inputs"], bits))
        if verify_lib.evaluate(liberty_when(when), st):
            out.append(tuple(sorted(st.items())))
    return out


def measure(entry, lib_cells, netlists, corner, gmin, work):
    """The mean leakage (nW) of the entry's states, the cell alone with every output open."""
    cell = lib_cells[entry["cell"]]
    sts = states_of(cell, entry["when"])
    if not sts:
        raise CaseError(f"{entry['cell']}: `{entry['when']}` holds in no input state of {cell['inputs']}")
    net = os.path.abspath(os.path.join(netlists, entry["cell"] + ".cap.spice"))
    insts = [{"pin": None, "state": s} for s in sts]
    text = verify_lib.deck(cell, net, verify_lib.ports_of(net, cell["name"]), insts, corner, verify_lib.kit.models(), gmin=gmin)
    tag = re.sub(r"\W+", "_", f"{entry['cell']}_{entry['when']}")
    _, got = verify_lib.run_deck(text, os.path.join(work, tag), {}, insts, verify_lib.CORNERS[corner][2])
    if got is None:
        return float("nan"), sts
    vdd = verify_lib.CORNERS[corner][2]
    return sum(-i * vdd * 1e9 for i in got) / len(got), sts


def lib_value(cell, sts):
    """The Liberty's leakage_power value whose `when` holds in exactly the states `sts`."""
    want = set(sts)
    for when, v in cell["leakage"]:
        if when and set(states_of(cell, when)) == want:
            return when, v
    return None, None


def judged_line(case, e, sim, lib_when, lib_v, tol, check_line=None, tag="case"):
    """The verdict on the Liberty's value of the entry's state; with check_line False (a planted
    value) the check's own verdict is not asked for."""
    where = f"{e['cell']} {liberty_when(e['when'])}"
    if lib_v is None:
        return f"FAIL {tag} {case} judged {where} no leakage_power of the Liberty holds in these states"
    ok = abs(lib_v - sim) <= tol * abs(sim)
    seen = "" if check_line is False else f"; the check: {check_line or 'NO leakage verdict of stage libverify for this cell'}"
    ok = ok and check_line is not None
    return (f"{'PASS' if ok else 'FAIL'} {tag} {case} judged {where} Liberty (`{lib_when}`) {lib_v:.6g} nW against "
            f"{sim:.6g} nW here (ratio {lib_v / sim:.3f}, within {tol * 100:g} %: "
            f"{'yes' if abs(lib_v - sim) <= tol * abs(sim) else 'no'}){seen}")


def reproduce_line(case, e, sim, expect, tol, gmin):
    where = f"{e['cell']} {liberty_when(e['when'])}"
    ok = abs(sim - expect) <= tol * expect
    return (f"{'PASS' if ok else 'FAIL'} case {case} reproduce {where} open outputs, gmin {gmin:g} S: "
            f"{sim:.6g} nW, the case's {expect:.6g} nW (within {tol * 100:g} %: {'yes' if ok else 'no'})")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", required=True)
    ap.add_argument("--lib-dir", required=True, help="the check's Liberty, <corner>.lib (stage liberty: the committed one)")
    ap.add_argument("--netlists", required=True)
    ap.add_argument("--check-dir", required=True, help="stage libverify's results, <corner>.txt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", default=None)
    a = ap.parse_args()
    name = os.path.basename(os.path.normpath(a.case))
    try:
        case = read_case(a.case)
        lib = os.path.join(a.lib_dir, case["corner"] + ".lib")
        cells = {c["name"]: c for c in verify_lib.read_lib(lib, {e["cell"] for e in case["entry"]})}
        missing = [e["cell"] for e in case["entry"] if e["cell"] not in cells]
        if missing:
            raise CaseError(f"{lib}: no cell {', '.join(missing)}")
    except (CaseError, tomllib.TOMLDecodeError, OSError) as e:
        open(a.out, "w").write(f"FAIL case {name} {e}\n")
        print(f"FAIL case {name} {e}")
        return 1
    work = os.path.abspath(a.work or os.path.dirname(os.path.abspath(a.out)))
    corner, tol = case["corner"], case["tolerance"]
    short = verify_lib.CORNERS[corner][0]
    checks = {}
    for line in open(os.path.join(a.check_dir, corner + ".txt")):
        m = re.match(rf"^(PASS|FAIL) libverify (\S+) {short} leakage ", line)
        if m:
            checks[m.group(2)] = line.strip()
    got = jobslots.map(lambda e: measure(e, cells, a.netlists, corner, case["gmin_S"], work), case["entry"])
    lines = []
    for e, (sim, sts) in zip(case["entry"], got):
        lines.append(reproduce_line(name, e, sim, e["expect_nW"], tol, case["gmin_S"]))
        lib_when, lib_v = lib_value(cells[e["cell"]], sts)
        lines.append(judged_line(name, e, sim, lib_when, lib_v, tol, checks.get(e["cell"])))
    # held to its limits, on the first entry's measurement
    e, (sim, sts) = case["entry"][0], got[0]
    lib_when = lib_value(cells[e["cell"]], sts)[0] or e["when"]
    old = judged_line(name, e, sim, lib_when, e["liberty_nW"], tol, False)
    lines.append(f"{'PASS' if old.startswith('FAIL ') else 'FAIL'} d_case {name} judged old the Liberty's value as the case "
                 f"found it {'caught' if old.startswith('FAIL ') else 'NOT caught'}: {old.split(' judged ', 1)[1]}")
    for side, sign in (("low", -1), ("high", 1)):
        for tag, k, must in (("d", 1.001, "FAIL"), ("c", 0.999, "PASS")):
            # the case's number just past / inside its tolerance of the measurement
            line = reproduce_line(name, e, sim, sim / (1 - sign * tol * k), tol, case["gmin_S"])
            ok = line.startswith(must + " ")
            lines.append(f"{'PASS' if ok else 'FAIL'} {tag}_case {name} reproduce {side} (the case's number "
                         f"{'just past' if tag == 'd' else 'just inside'} {tol * 100:g} %): {'as it must' if ok else 'NOT as it must'} "
                         f"({must}): {line.split(' reproduce ', 1)[1]}")
            v = sim * (1 + sign * tol * k)
            line = judged_line(name, e, sim, lib_when, v, tol, False)
            ok = line.startswith(must + " ")
            lines.append(f"{'PASS' if ok else 'FAIL'} {tag}_case {name} judged {side} (the Liberty's value "
                         f"{'just past' if tag == 'd' else 'just inside'} {tol * 100:g} %): {'as it must' if ok else 'NOT as it must'} "
                         f"({must}): {line.split(' judged ', 1)[1]}")
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
