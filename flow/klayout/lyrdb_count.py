#!/opt/eda/bin/python
"""Count the items of a KLayout report database (.lyrdb).

usage: lyrdb_count.py REPORT.lyrdb [--list N]

Prints to stdout:
  TOPCELL <name>
  CATEGORIES <number of categories defined (rules the deck ran)>
  COUNT <number of items>            MULT <sum of item multiplicities>
  CAT <count> <name> <description>   one per category that has items
  ITEM <category> <cell> <value>     first N items per category (cell coordinates, um)
Exit 0 if the file parsed, 2 otherwise.  Pass/fail is the caller's decision.
"""
import sys
import xml.etree.ElementTree as ET
from collections import OrderedDict


def walk_categories(elem, prefix, out):
    for c in elem.findall("category"):
        name = (c.findtext("name") or "").strip()
        full = prefix + "." + name if prefix else name
        out[full] = (c.findtext("description") or "").strip()
        sub = c.find("categories")
        if sub is not None:
            walk_categories(sub, full, out)


def main(argv):
    nlist = 3
    args = argv[1:]
    if "--list" in args:
        i = args.index("--list")
        nlist = int(args[i + 1])
        del args[i:i + 2]
    if len(args) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        root = ET.parse(args[0]).getroot()
    except Exception as e:  # missing, truncated or not XML
        print("lyrdb_count: cannot parse %s: %s" % (args[0], e), file=sys.stderr)
        return 2
    if root.tag != "report-database":
        print("lyrdb_count: %s is not a report database" % args[0], file=sys.stderr)
        return 2
    cats = OrderedDict()
    ce = root.find("categories")
    if ce is not None:
        walk_categories(ce, "", cats)
    items = []
    ie = root.find("items")
    if ie is not None:
        for it in ie.findall("item"):
            cat = (it.findtext("category") or "").strip().strip("'").replace("'.'", ".")
            cell = (it.findtext("cell") or "").strip()
            mult = int((it.findtext("multiplicity") or "1").strip() or 1)
            vals = [(v.text or "").strip() for v in it.iter("value")]
            items.append((cat, cell, mult, vals))
    print("TOPCELL %s" % (root.findtext("top-cell") or "").strip())
    print("CATEGORIES %d" % len(cats))
    print("COUNT %d" % len(items))
    print("MULT %d" % sum(i[2] for i in items))
    per = OrderedDict()
    for it in items:
        per.setdefault(it[0], []).append(it)
    for cat, its in sorted(per.items(), key=lambda kv: -len(kv[1])):
        print("CAT %d %s %s" % (len(its), cat, cats.get(cat, "")))
    for cat, its in per.items():
        for (c, cell, mult, vals) in its[:nlist]:
            print("ITEM %s %s %s%s" % (c, cell, vals[0] if vals else "(no value)",
                                       "" if mult == 1 else " x%d" % mult))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
