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


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    rpt, js, cell = argv[1:]
    try:
        text = open(rpt, errors="replace").read()
    except OSError as e:
        print("ERROR netgen report missing: %s" % e)
        return 2
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        print("ERROR netgen report has no 'Final result' (netgen did not compare)")
        return 2
    try:
        data = json.load(open(js))
    except (OSError, ValueError) as e:
        print("ERROR netgen JSON unusable: %s" % e)
        return 2
    tops = [d for d in data if isinstance(d, dict) and d.get("name") and
            [n.lower() for n in d["name"]] == [cell.lower(), cell.lower()]]
    if not tops:
        print("ERROR netgen JSON has no comparison of %s against %s" % (cell, cell))
        return 2
    top = tops[-1]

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

    print("PASS" if not reasons else "FAIL netgen: " + "; ".join(reasons))
    for d in details:
        print(d)
    return 0 if not reasons else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
