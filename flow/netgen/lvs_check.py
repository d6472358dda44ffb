#!/opt/eda/bin/python
"""Judge a netgen LVS run (netgen always exits 0, so this is the verdict).

usage: lvs_check.py REPORT.txt REPORT.json CELL

PASS needs all of:
  * the last "Final result:" line of the text report is "Circuits match uniquely."
  * no property errors (text "Property errors" / "property errors", JSON "properties")
  * no pin-matching failure (text "failed pin matching", "port errors",
    JSON top-level pins lists differ or hold "(no matching pin)" / "(no pin")
  * JSON top-level badnets and badelements empty; device and net counts equal
Prints the verdict line first, then details.  Exit 0 PASS, 1 FAIL, 2 unusable report.
"""
import json
import re
import sys


class Unusable(Exception):
    """The report cannot be judged (netgen did not compare, JSON missing)."""


def _top(js, cell):
    try:
        data = json.load(open(js))
    except (OSError, ValueError) as e:
        raise Unusable("netgen JSON unusable: %s" % e)
    tops = [d for d in data if isinstance(d, dict) and d.get("name") and
            [n.lower() for n in d["name"]] == [cell.lower(), cell.lower()]]
    if not tops:
        raise Unusable("netgen JSON has no comparison of %s against %s" % (cell, cell))
    return tops[-1]


def named(top):
    """The mismatches the JSON names (layout = circuit 1, reference = circuit 2): `pin P
    unmatched`, `net N unmatched`, `device D unmatched`, `property K V1 vs V2 (device)`."""
    out, side = [], ("layout", "reference")
    pins = top.get("pins") or [[], []]
    for k, ps in enumerate(pins[:2]):
        other = pins[1 - k] if len(pins) == 2 else []
        for i, p in enumerate(ps):
            if p.startswith("(no"):
                mate = other[i] if i < len(other) else "?"
                out.append("pin %s unmatched (%s pin, no %s pin)" % (mate, side[1 - k], side[k]))
    for group in top.get("badnets") or []:
        if len(group) != 2:
            continue
        names = [[n[0] for n in g] for g in group]
        for k in (0, 1):
            for i, n in enumerate(names[k]):
                mate = names[1 - k][i] if i < len(names[1 - k]) else "?"
                if not n.startswith("(") and mate.startswith("(no"):
                    out.append("net %s unmatched (%s)" % (n, side[k]))
    for group in top.get("badelements") or []:
        if len(group) != 2:
            continue
        for k in (0, 1):
            for i, e in enumerate(group[k]):
                mate = group[1 - k][i] if i < len(group[1 - k]) else ["?"]
                if isinstance(e, list) and e and not str(e[0]).startswith("(") and str(mate[0]).startswith("(no"):
                    out.append("device %s unmatched (%s)" % (e[0], side[k]))
    for pair in top.get("properties") or []:
        try:
            (d1, p1), (d2, p2) = pair
            for (k1, v1), (_, v2) in zip(p1, p2):
                out.append("property %s %s vs %s (%s)" % (k1, v1, v2, d1))
        except (TypeError, ValueError):
            out.append("property %s" % (pair,))
    return out


def judge(rpt, js, cell):
    """(reasons, details) of a netgen run: no reasons when the circuits match uniquely with no
    property, pin, net or device error; the reasons end with the mismatches `named` names.
    Unusable when the report cannot be judged."""
    try:
        text = open(rpt, errors="replace").read()
    except OSError as e:
        raise Unusable("netgen report missing: %s" % e)
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        raise Unusable("netgen report has no 'Final result' (netgen did not compare)")
    top = _top(js, cell)

    reasons, details = [], []
    final = finals[-1].strip()
    details.append("final result: " + final)
    if final.rstrip(".") != "Circuits match uniquely":
        reasons.append("final result '%s'" % final.rstrip("."))
    if re.search(r"property errors", text, re.I) or top.get("properties"):
        props = top.get("properties") or []
        reasons.append("property errors (%d device pairs)" % len(props))
        for pair in props:
            try:
                (d1, p1), (d2, p2) = pair
                details.append("property: %s %s vs %s %s" % (d1, p1, d2, p2))
            except (TypeError, ValueError):
                details.append("property: %s" % (pair,))
        for m in re.finditer(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+).*$", text, re.M):
            details.append("netgen: " + m.group(0).strip())
    pins = top.get("pins") or [[], []]
    pin_bad = (re.search(r"failed pin matching|port errors", text, re.I) is not None or
               len(pins) != 2 or pins[0] != pins[1] or
               any("no matching pin" in p or "(no pin" in p for side in pins for p in side))
    if pin_bad:
        npins = sum(1 for a, b in zip(*pins) if a != b) if len(pins) == 2 else -1
        reasons.append("pin matching failed (%d pins differ)" % npins)
        if len(pins) == 2:
            for a, b in zip(*pins):
                if a != b:
                    details.append("pin: layout %s | reference %s" % (a, b))
    if top.get("badnets"):
        reasons.append("%d bad nets" % len(top["badnets"]))
        for b in top["badnets"][:10]:
            details.append("badnet: %s" % json.dumps(b)[:400])
    if top.get("badelements"):
        reasons.append("%d bad devices" % len(top["badelements"]))
        for b in top["badelements"][:10]:
            details.append("baddevice: %s" % json.dumps(b)[:400])
    dev = top.get("devices") or [[], []]
    nets = top.get("nets") or [0, 0]
    n1 = sum(c for _, c in dev[0]) if dev else 0
    n2 = sum(c for _, c in dev[1]) if len(dev) > 1 else 0
    details.append("devices: layout %d %s | reference %d %s" % (n1, dev[0], n2, dev[1] if len(dev) > 1 else []))
    details.append("nets: layout %s | reference %s" % (nets[0], nets[1] if len(nets) > 1 else "?"))
    if n1 != n2 or sorted(map(tuple, dev[0])) != sorted(map(tuple, dev[1])):
        reasons.append("device counts differ (%d vs %d)" % (n1, n2))
    if len(nets) == 2 and nets[0] != nets[1]:
        reasons.append("net counts differ (%s vs %s)" % (nets[0], nets[1]))

    return reasons + (named(top) if reasons else []), details


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        reasons, details = judge(*argv[1:])
    except Unusable as e:
        print("ERROR %s" % e)
        return 2
    print("PASS" if not reasons else "FAIL netgen: " + "; ".join(reasons))
    for d in details:
        print(d)
    return 0 if not reasons else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
