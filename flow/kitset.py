#!/usr/bin/env python3
"""Stage kitset: the kit's basic cells (tests/cases/kitset, targets in its README, section
Targets) as the generator draws them, judged against the kit's cells.

  judge    one verdict a figure, for every spec of the set (`crossfinger cellset`'s build):
             kitset <cell> routes   the cell composes and routes (routes.txt, with a whole number
                                    of sites, a route time in ms and rounds); one that does not
                                    is a row of OPEN.md (`cell ...`, `>= 1 cells`, measured
                                    `0 cells`); a listed cell that routes fails: remove the row
             kitset <cell> width    a cell that routes: its width in 0.46 um sites (its LEF
                                    SIZE) <= the kit cell's (the kit LEF's SIZE); wider only
                                    with its OPEN.md row at that width
             kitset <cell> netlist  its circuit netlist: the ports of the kit cell (in the spec's
                                    pin order, then VGND VNB VPB VPWR) and, per device type, the
                                    kit cell's set of W and L (the kit's SPICE)
           and writes the report (reports/kitset.md): sizes, sites and signal met1 area (the
           union of the macro's met1 rectangles less the VPWR and VGND rails, um2) beside the
           kit's, route time and rounds.
  cases    the judge's damaged copies and controls, on made-up results for cft__inv_1 (so that
           they run whatever the composer draws), each against an OPEN.md copy without that
           cell's rows, plus the one named: d_/c_kitset_wider (a site past the kit's, not
           listed / exactly the kit's), d_/c_kitset_stale (a listed width row one site off /
           at the width), d_/c_kitset_routes (a listed cell that routes / that does not),
           d_kitset_unrouted (not routing, not listed), d_kitset_time (a route time that is no
           number); and `kitset list`: the cells the manifest expects built (flow/gates.py,
           kitset_lists) are the set's, with d_kitset_list (cft__inv_1's routes row toggled:
           the list must differ by it) and c_kitset_list (every row of another stage dropped:
           the same list).
  signoff  the cells that route, between kit taps and in an abutment array (tapped.gds and
           drc_cells.txt from flow/klayout/rows.py), through flow/signoff.py: Magic drc(full),
           the kit's KLayout deck, LVS against the circuit netlists, the .mag round trip. Never an
           OPEN.md row: a built cell must pass.
  probe    damaged copies on the probe cf__test_inv (tests/cases/inv.cell; its netlist in
           tests/cases/kitset/probe), which routes whatever the composer draws at kit sizes:
           d_kitset_lvs (the P device's W 1.01 % up: netgen's tolerance is 1 % of the two
           values' mean, so this is the first 0.01 % step it rejects) and c_kitset_lvs (1.00 %
           up, inside); d_kitset_space (a li1 rect grown to 5 nm under li.3, one grid step: Magic
           and the KLayout deck both name li.3 at the gap and no other rule, flow/faults.py) and
           c_kitset_space (grown to exactly li.3: no rule from either).
  same     the check's report against the committed one: byte for byte except the route time
           column, which changes from run to run (each routed row must hold a whole number of ms
           there on both sides); `same --cases` holds that comparison to its limits on reports
           written from made-up results: d_reports_kitset_time (a time that is no number),
           d_reports_kitset_byte (the rounds column beside it changed), c_reports_kitset_time
           (only the time changed: passes).

Usage: kitset.py judge --set DIR --open OPEN.md [--report FILE] [--name kitset] > results
       kitset.py cases --set DIR --open OPEN.md --work DIR > results
       kitset.py signoff --set DIR --work DIR > results
       (--specs DIR: the specs and circuit netlists, default tests/cases/kitset)
       kitset.py probe --set DIR --work DIR > results
       kitset.py same CHECK.md COMMITTED.md [--name NAME] | same --cases --work DIR > results
Kit files: $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/{lef,spice}/sky130_fd_sc_hd.{lef,spice}.
"""
import argparse
import os
import re
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)
import gates  # noqa: E402
import kit  # noqa: E402
import open_list  # noqa: E402
import signoff  # noqa: E402

SPECS = os.path.join(ROOT, "tests", "cases", "kitset")
PROBE_REF = os.path.join(SPECS, "probe")
PROBE = "cf__test_inv"
CASE_CELL = "cft__inv_1"
SITE_NM = 460
RAILS = ("VPWR", "VGND")
POWER_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
TIME_COL = "route time (ms)"
NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
# netgen's W tolerance (the kit's setup: 1 % of the two values' mean): the probe's P device W up
# by these factors, the first 0.01 % step past it and the step inside it
LVS_PAST, LVS_INSIDE = 1.0101, 1.0100            # W up: netgen's 1 % property tolerance
LVS_PAST_DOWN, LVS_INSIDE_DOWN = 0.9899, 0.9901  # W down
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_name(cell):
    return KIT_PREFIX + cell.split("__", 1)[1]


def kit_files():
    lib = os.path.join(kit.root(), "libs.ref", "sky130_fd_sc_hd")
    return os.path.join(lib, "lef", "sky130_fd_sc_hd.lef"), os.path.join(lib, "spice", "sky130_fd_sc_hd.spice")


# ---------------------------------------------------------------- reading
def lef_macros(path):
    """{macro: {"size": (w, h) um, "pins": {pin: [(layer, rect nm)]}, "obs": [(layer, rect nm)]}}
    from a LEF file (RECT shapes; the kit's and ours have no other)."""
    macros, m, where, layer = {}, None, None, None
    for line in open(path):
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            m = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": []})
            where = None
        elif m is None:
            continue
        elif w[0] == "SIZE" and where is None:
            m["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            where = m["pins"].setdefault(w[1], [])
        elif w[0] == "OBS":
            where = m["obs"]
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and where is not None:
            where.append((layer, tuple(round(float(v) * 1000) for v in w[1:5])))
        elif w[0] == "END" and len(w) > 1 and w[1] in m["pins"]:
            where = None
    return macros


def union_area(rects):
    """Area (nm2) of the union of rectangles (x0, y0, x1, y1), by coordinate compression."""
    rects = [r for r in rects if r[2] > r[0] and r[3] > r[1]]
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    area = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in rects if r[0] <= x0 and r[2] >= x1)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        area += covered * (x1 - x0)
    return area


def signal_met1_um2(macro):
    """The macro's met1 less its rails: area(signal pins, OBS and rails) - area(rails), um2."""
    rails = [r for p in RAILS for (layer, r) in macro["pins"].get(p, []) if layer == "met1"]
    other = [r for p, shapes in macro["pins"].items() if p not in RAILS for (layer, r) in shapes if layer == "met1"]
    other += [r for (layer, r) in macro["obs"] if layer == "met1"]
    return (union_area(other + rails) - union_area(rails)) / 1e6


def subckt(path, cell):
    """(ports, [(model, w, l)]) of `.subckt cell` in a SPICE file (um; the kit's `650000u`
    and ours `0.65` alike), or (None, []) when the file or cell is not there."""
    if not os.path.exists(path):
        return None, []
    ports, devs = signoff.subckt(path, cell)
    if not ports and not devs:
        return None, []
    out = []
    for d in devs:
        w = d.split()
        prop = dict(x.split("=", 1) for x in w if "=" in x)
        model = next((x for x in w if x.startswith("sky130_fd_pr__")), "?")
        out.append((model, um(prop.get("w", "nan")), um(prop.get("l", "nan"))))
    return ports, out


def um(text):
    """A SPICE length in um: `0.65`, `650000u` (the kit writes um as micro-um), `1e+06u`."""
    try:
        return round(float(text[:-1]) * 1e-6, 4) if text.endswith("u") else round(float(text), 4)
    except ValueError:
        return float("nan")


def spec_pins(cell, specs=SPECS):
    for line in open(os.path.join(specs, cell + ".cell")):
        w = line.split("#", 1)[0].split()
        if w and w[0] == "pins":
            return [p.split(":")[0] for p in w[1:]]
    return []


def read_routes(setdir):
    """{cell: [sites, ms, rounds] as written} from routes.txt and {cell: error} from failed.txt."""
    routed, failed = {}, {}
    for name, into in (("routes.txt", routed), ("failed.txt", failed)):
        path = os.path.join(setdir, name)
        for line in open(path).read().splitlines() if os.path.exists(path) else []:
            w = line.split(" ", 1)
            if w[0]:
                into[w[0]] = (w[1] if len(w) > 1 else "") if into is failed else (w[1].split() if len(w) > 1 else [])
    return routed, failed


def measure(cell, routed, failed, ours_lef, kit_lef, specs=SPECS):
    """What the judge and the report need of one cell."""
    k = kit_lef.get(kit_name(cell))
    macro = ours_lef.get(cell)
    return {
        "cell": cell,
        "route": routed.get(cell),
        "error": failed.get(cell),
        "lef_sites": round(macro["size"][0] * 1000) // SITE_NM if macro and macro["size"] else None,
        "met1": signal_met1_um2(macro) if macro else None,
        "kit_sites": round(k["size"][0] * 1000) // SITE_NM if k and k["size"] else None,
        "kit_met1": signal_met1_um2(k) if k else None,
        "netlist": subckt(os.path.join(specs, cell + ".spice"), cell),
        "pins": spec_pins(cell, specs),
    }


def route_numbers(route):
    """(sites, ms, rounds) from a routes.txt entry, or the reason it is not that."""
    if route is None:
        return None, "no line in routes.txt"
    if len(route) != 3 or not route[0].isdigit() or not route[2].isdigit():
        return None, f"routes.txt line `{' '.join(route)}` is not `sites ms rounds`"
    if not re.fullmatch(r"\d+", route[1]):
        return None, f"route time `{route[1]}` is not a whole number of ms"
    return (int(route[0]), int(route[1]), int(route[2])), None


# ---------------------------------------------------------------- verdicts
def routes_verdict(judge, label, m):
    """`kitset <cell> routes`: it composes and routes, else OPEN.md lists it."""
    cell = m["cell"]
    nums, why = route_numbers(m["route"])
    if m["route"] is not None and m["error"] is not None:
        return f"FAIL {label} {cell} routes: both in routes.txt and failed.txt ({m['error']})"
    if m["route"] is not None and nums is None:
        return f"FAIL {label} {cell} routes: {why}"
    if nums is None and m["error"] is None:
        return judge.line(label, f"{cell} routes", False, ">= 1 cells", None, "no result in routes.txt or failed.txt")
    if nums:
        detail = f"routes: {nums[0]} sites, {nums[1]} ms, {nums[2]} rounds"
    else:
        detail = f"does not route: {m['error']}"
    return judge.line(label, f"{cell} routes", nums is not None, ">= 1 cells", f"{1 if nums else 0} cells", detail)


def width_verdict(judge, label, m):
    """`kitset <cell> width` of a cell that routes: sites <= the kit cell's, else OPEN.md lists it."""
    cell, k = m["cell"], m["kit_sites"]
    nums, _ = route_numbers(m["route"])
    if k is None:
        return f"FAIL {label} {cell} width: no kit counterpart {kit_name(cell)} in the kit's LEF"
    ours = m["lef_sites"] if m["lef_sites"] is not None else nums[0] if nums else None
    if nums and m["lef_sites"] is not None and m["lef_sites"] != nums[0]:
        return f"FAIL {label} {cell} width: LEF SIZE {m['lef_sites']} sites, routes.txt {nums[0]} sites"
    measured = None if ours is None else f"{ours} sites"
    return judge.line(label, f"{cell} width", ours is not None and ours <= k, f"<= {k} sites", measured,
                      f"{ours} sites, kit {kit_name(cell)} {k}")


def netlist_verdict(label, m, kit_spice):
    """`kitset <cell> netlist`: the circuit netlist has the kit cell's ports, in the spec's pin order
    then VGND VNB VPB VPWR, and per device type the kit cell's set of (W, L)."""
    cell = m["cell"]
    ports, devs = m["netlist"]
    kports, kdevs = kit_spice
    head = f"{label} {cell} netlist"
    if ports is None:
        return f"FAIL {head}: no .subckt {cell} in tests/cases/kitset/{cell}.spice"
    if kports is None:
        return f"FAIL {head}: no .subckt {kit_name(cell)} in the kit's SPICE"
    want = m["pins"] + POWER_PORTS
    if ports != want:
        return f"FAIL {head}: ports {' '.join(ports)}, the spec's pins then the power ports are {' '.join(want)}"
    if set(ports) != set(kports):
        return f"FAIL {head}: ports {' '.join(sorted(ports))}, the kit cell's {' '.join(sorted(kports))}"
    for model in (NMOS, PMOS):
        ours = sorted({(w, l) for mo, w, l in devs if mo == model})
        theirs = sorted({(w, l) for mo, w, l in kdevs if mo == model})
        if ours != theirs:
            return f"FAIL {head}: {model} W/L {sizes(ours)}, the kit cell's {sizes(theirs)}"
    bad = sorted({mo for mo, _, _ in devs} - {NMOS, PMOS})
    if bad:
        return f"FAIL {head}: devices {', '.join(bad)}, not {NMOS} or {PMOS}"
    return (f"PASS {head}: ports {' '.join(ports)}; {len(devs)} devices, N W/L {sizes(dev_set(devs, NMOS))}, "
            f"P W/L {sizes(dev_set(devs, PMOS))}, the kit cell's")


def dev_set(devs, model):
    return sorted({(w, l) for mo, w, l in devs if mo == model})


def sizes(wl):
    return ", ".join(f"{w:g}/{l:g}" for w, l in wl) or "none"


def judge_set(setdir, open_path, name, specs=SPECS, report=None):
    """Every verdict of the set, and the report's text."""
    kit_lef_path, kit_spice_path = kit_files()
    kit_lef = lef_macros(kit_lef_path)
    lef = os.path.join(setdir, "cells.lef")
    ours_lef = lef_macros(lef) if os.path.exists(lef) else {}
    routed, failed = read_routes(setdir)
    judge = open_list.Judge(open_path, "kitset")
    cells = gates.kitset_cells(specs)
    lines, rows = [], []
    for cell in cells:
        m = measure(cell, routed, failed, ours_lef, kit_lef, specs)
        lines.append(routes_verdict(judge, name, m))
        if m["route"] is not None:
            lines.append(width_verdict(judge, name, m))
        lines.append(netlist_verdict(name, m, subckt(kit_spice_path, kit_name(cell))))
        rows.append(m)
    stray = sorted((set(routed) | set(failed)) - set(cells))
    lines += [f"FAIL {name} {c} routes: in the set's results, no spec {c}.cell" for c in stray]
    lines += judge.leftover(name)
    return lines, report_text(rows)


# ---------------------------------------------------------------- the report
def cell_text(v):
    return "—" if v is None else str(v)


def size_text(devs, model):
    return ", ".join(f"{w:.2f}" for w in sorted({w for mo, w, _ in devs if mo == model}, reverse=True)) or "—"


def report_row(m):
    nums, _ = route_numbers(m["route"])
    devs = m["netlist"][1]
    k = m["kit_sites"]
    if nums:
        extra = nums[0] - k if k is not None else 0
        result = "routes" + (f", {extra} site{'s' if extra > 1 else ''} wider than the kit's" if extra > 0 else "")
    else:
        result = "does not route: " + (m["error"] or "no result")
    met1 = "—" if m["met1"] is None else f"{m['met1']:.2f}"
    kmet1 = "—" if m["kit_met1"] is None else f"{m['kit_met1']:.2f}"
    cols = [m["cell"], kit_name(m["cell"]), f"{size_text(devs, NMOS)} / {size_text(devs, PMOS)}",
            f"{cell_text(m['lef_sites'] if m['lef_sites'] is not None else nums and nums[0])} / {cell_text(k)}",
            f"{met1} / {kmet1}", cell_text(nums[1] if nums else None), cell_text(nums[2] if nums else None),
            result.replace("|", "\\|")]
    return "| " + " | ".join(cols) + " |"


def report_text(rows):
    routed = sum(1 for m in rows if route_numbers(m["route"])[0])
    return "\n".join([
        "# Kit set",
        "",
        "Regenerated by `make check` (stage `kitset`, `flow/kitset.py`): the kit's basic cells written as specs in",
        "`tests/cases/kitset` (targets: its README, section Targets) and built as one set by `crossfinger cellset`.",
        "Device sizes (W, um) are the circuit netlist's, per device type the kit cell's; sites are 0.46 um (LEF SIZE);",
        "signal met1 is the union of the macro's met1 rectangles (pins and obstructions) less the VPWR and VGND",
        "rails, in um2, ours from our LEF and the kit's from the kit's LEF. A cell that does not route, or is wider",
        "than the kit's, is a row of `OPEN.md`.",
        "",
        f"The {TIME_COL.split(' (')[0]} is the router's wall time in the run that wrote this file and changes from run to run:",
        "the check compares this file with its own byte for byte except that column, where each routed cell",
        "must hold a whole number of ms on both sides. Every other column is deterministic; `rounds` counts",
        "the router's negotiation rounds.",
        "",
        f"{routed} of {len(rows)} cells route.",
        "",
        f"| cell | kit cell | Wn / Wp (um) | sites ours / kit | signal met1 um2 ours / kit | {TIME_COL} | rounds | result |",
        "|---|---|---|---|---|---|---|---|",
    ] + [report_row(m) for m in rows]) + "\n"


def mask_times(text):
    """The text with every whole number in the route time column replaced by `#`, and the
    lines whose time is neither a whole number nor `—` beside `—` sites (a cell not routed)."""
    out, bad, col, sites = [], [], None, None
    for n, line in enumerate(text.splitlines(), 1):
        cells = re.split(r"(?<!\\)\|", line)
        if col is None and TIME_COL in [c.strip() for c in cells]:
            col = [c.strip() for c in cells].index(TIME_COL)
            sites = next(i for i, c in enumerate(cells) if c.strip().startswith("sites"))
        elif col is not None and len(cells) > col and line.startswith("| ") and not line.startswith("|---"):
            t = cells[col].strip()
            if re.fullmatch(r"\d+", t):
                cells[col] = " # "
            elif not (t == "—" and cells[sites].strip().startswith("—")):
                bad.append(f"line {n}: {TIME_COL} `{t}` is not a whole number")
            line = "|".join(cells)
        out.append(line)
    return "\n".join(out), bad


def same_verdict(name, check_path, committed_path):
    """`reports kitset.md`: the check's report equals the committed one but for the route times."""
    try:
        a, b = open(check_path).read(), open(committed_path).read()
    except OSError as e:
        return f"FAIL {name} cannot read {e.filename}: {e.strerror}"
    (ma, bad_a), (mb, bad_b) = mask_times(a), mask_times(b)
    if bad_a or bad_b:
        return f"FAIL {name} {(check_path if bad_a else committed_path)} {(bad_a or bad_b)[0]}"
    if TIME_COL not in a:
        return f"FAIL {name} {check_path} has no `{TIME_COL}` column"
    if ma != mb or a.endswith("\n") != b.endswith("\n"):
        la, lb = ma.splitlines(), mb.splitlines()
        n = next((i for i, (x, y) in enumerate(zip(la, lb), 1) if x != y), min(len(la), len(lb)) + 1)
        return f"FAIL {name} differs from {committed_path} from line {n} (route times masked): run make reports"
    return f"PASS {name} equals {committed_path} but for the route times ({ma.count(' # ')} masked)"


# ---------------------------------------------------------------- damaged copies and controls
def open_copy(open_path, out, drop=lambda i: False, add=()):
    """OPEN.md with the rows whose id `drop` names removed and `add` rows put first."""
    lines, done = [], False
    for line in open(open_path).read().splitlines():
        m = re.match(r"^\|\s*`([^`]+)`", line)
        if m and drop(m.group(1)):
            continue
        lines.append(line)
        if not done and re.match(r"^\|(\s*-+\s*\|)+\s*$", line):
            lines += list(add)
            done = True
    open(out, "w").write("\n".join(lines) + "\n")
    return out


def case_verdict(case, line, must):
    """A damaged copy (d_) is caught when the judge's line FAILs for the reason `must` names; a
    control (c_) passes when its line PASSes (and names `must` when given)."""
    body = line.split(" ", 2)[2] if line.count(" ") >= 2 else line
    if case.startswith("d_"):
        if line.startswith("FAIL") and re.search(must, line):
            return f"PASS {case} caught: {body}"
        return f"FAIL {case} NOT caught for its reason [{must}]: {line}"
    if line.startswith("PASS") and re.search(must, line):
        return f"PASS {case} passes, as it must: {body}"
    return f"FAIL {case} control failed [{must}]: {line}"


def row(what, target, measured):
    return (f"| `kitset {CASE_CELL} {what}` | {'width of' if what == 'width' else 'cell'} {CASE_CELL} "
            f"{'in 0.46 um sites' if what == 'width' else 'composed and routed'} | {target} | {measured} | make | "
            f"tests/cases/kitset/README.md, Targets |")


def judge_cases(setdir, open_path, work, specs=SPECS):
    """The judge's damaged copies and controls, on made-up results for CASE_CELL."""
    os.makedirs(work, exist_ok=True)
    kit_lef_path, kit_spice_path = kit_files()
    k = lef_macros(kit_lef_path)[kit_name(CASE_CELL)]
    ks = round(k["size"][0] * 1000) // SITE_NM
    base = lambda i: i.startswith(f"kitset {CASE_CELL} ")  # noqa: E731
    built = lambda sites, ms="5": ({CASE_CELL: [str(sites), ms, "1"]}, {})  # noqa: E731
    unbuilt = ({}, {CASE_CELL: "made up: does not route"})
    w_row = lambda n: row("width", f"<= {ks} sites", f"{n} sites")  # noqa: E731
    r_row = row("routes", ">= 1 cells", "0 cells")
    cases = [  # (case, results, rows added, figure, the reason it must give)
        ("d_kitset_wider", built(ks + 1), [], "width", rf"target <= {ks} sites missed \({ks + 1} sites\) and not listed"),
        ("c_kitset_wider", built(ks), [], "width", rf"\(target <= {ks} sites\)$"),
        ("d_kitset_stale", built(ks + 1), [w_row(ks + 2)], "width", rf"says measured `{ks + 2} sites`, now {ks + 1} sites"),
        ("c_kitset_stale", built(ks + 1), [w_row(ks + 1)], "width", rf"not met \({ks + 1} sites\), listed in"),
        ("d_kitset_routes", built(ks), [r_row], "routes", r"row now met \(1 cells, target >= 1 cells\)"),
        ("c_kitset_routes", unbuilt, [r_row], "routes", r"not met \(0 cells\), listed in"),
        ("d_kitset_unrouted", unbuilt, [], "routes", r"target >= 1 cells missed \(0 cells\) and not listed"),
        ("d_kitset_time", built(ks, "5.5"), [], "routes", r"route time `5\.5` is not a whole number of ms"),
    ]
    lines = []
    for case, (routed, failed), add, what, must in cases:
        path = open_copy(open_path, os.path.join(work, case + ".md"), base, add)
        m = measure(CASE_CELL, routed, failed, {}, {kit_name(CASE_CELL): k})
        judge = open_list.Judge(path, "kitset")
        line = routes_verdict(judge, case, m) if what == "routes" else width_verdict(judge, case, m)
        lines.append(case_verdict(case, line, must))
    return lines + list_cases(setdir, open_path, work, specs)


def list_verdict(name, setdir, open_path, specs=SPECS):
    """`kitset list`: flow/gates.py's kitset_built (what the manifest expects built) against
    the set's cells.txt."""
    want = gates.kitset_lists(specs, open_path)["kitset_built"]
    path = os.path.join(setdir, "cells.txt")
    got = open(path).read().split() if os.path.exists(path) else None
    if got is None:
        return f"FAIL {name} no {path}"
    if want != got:
        diff = sorted(set(want) ^ set(got))
        return (f"FAIL {name} the manifest expects {len(want)} cells built, the set built {len(got)}: "
                f"{', '.join(diff) or 'the same cells in another order'} differ")
    return f"PASS {name} the manifest expects the {len(got)} cells the set built"


def list_cases(setdir, open_path, work, specs=SPECS):
    ident = f"kitset {CASE_CELL} routes"
    listed = ident in open_list.load(open_path)
    toggled = open_copy(open_path, os.path.join(work, "d_kitset_list.md"), lambda i: i == ident,
                        [] if listed else [row("routes", ">= 1 cells", "0 cells")])
    others = open_copy(open_path, os.path.join(work, "c_kitset_list.md"), lambda i: not i.startswith("kitset "))
    how = "dropped" if listed else "added"
    return [
        list_verdict("kitset list", setdir, open_path, specs),
        case_verdict("d_kitset_list", list_verdict(f"d_kitset_list {CASE_CELL}'s routes row {how}:", setdir, toggled, specs),
                     rf"{CASE_CELL} differ"),
        case_verdict("c_kitset_list", list_verdict("c_kitset_list every row of another stage dropped:", setdir, others, specs),
                     r"expects the \d+ cells"),
    ]


def report_cases(work):
    """`same` at its limits on reports written from made-up results for CASE_CELL."""
    os.makedirs(work, exist_ok=True)
    kit_lef_path, _ = kit_files()
    k = {kit_name(CASE_CELL): lef_macros(kit_lef_path)[kit_name(CASE_CELL)]}

    def write(tag, ms, rounds, time_text=None):
        m = measure(CASE_CELL, {CASE_CELL: ["3", ms, rounds]}, {}, {}, k)
        path = os.path.join(work, tag + ".md")
        text = report_text([m])
        if time_text:  # the writer never writes a time that is no number: put one in here
            text = text.replace(f" | {ms} | {rounds} | ", f" | {time_text} | {rounds} | ", 1)
        open(path, "w").write(text)
        return path
    ref = write("committed", "5", "1")
    cases = [("d_reports_kitset_time", write("time", "5", "1", "x"), r"route time \(ms\) `x` is not a whole number"),
             ("d_reports_kitset_byte", write("byte", "5", "2"), r"differs from .* from line \d+"),
             ("c_reports_kitset_time", write("control", "6", "1"), r"but for the route times \(1 masked\)")]
    return [case_verdict(c, same_verdict(f"{c} {os.path.basename(p)}", p, ref), must) for c, p, must in cases]


# ---------------------------------------------------------------- sign-off and the probe
def run(cmd, log):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode


def signoff_set(setdir, work, specs=SPECS):
    """flow/signoff.py on the cells that route (none: no line)."""
    cells = open(os.path.join(setdir, "cells.txt")).read().split()
    if not cells:
        print("kitset signoff: no cell of the set routes: nothing to sign off", file=sys.stderr)
        return []
    os.makedirs(work, exist_ok=True)
    rc = run([sys.executable, os.path.join(FLOW, "signoff.py"), setdir, work, "--name", "kitset",
              "--drc-gds", os.path.join(setdir, "tapped.gds"), "--drc-top", "drc_array",
              "--drc-cells", os.path.join(setdir, "drc_cells.txt"), "--ref-dir", specs,
              "--xor-layers", signoff.XOR_DRAWN], os.path.join(work, "signoff.log"))
    res = os.path.join(work, "results.txt")
    if rc != 0 or not os.path.exists(res):
        return [f"FAIL kitset signoff.py exit {rc}: see {os.path.join(work, 'signoff.log')}"]
    return open(res).read().splitlines()


def scaled_netlist(src, dst_dir, device, factor):
    """The netlist with `device`'s W times `factor` into dst_dir (same file name): (W, new W)."""
    os.makedirs(dst_dir, exist_ok=True)
    lines = open(src).read().splitlines()
    hit = [i for i, l in enumerate(lines) if l.split()[:1] == [device]]
    if len(hit) != 1:
        raise SystemExit(f"kitset probe: no single device {device} in {src}")
    w = lines[hit[0]].split()
    k = next(j for j, x in enumerate(w) if x.startswith("w="))
    w0 = w[k][2:]
    w[k] = f"w={float(w0) * factor:.6g}"
    lines[hit[0]] = " ".join(w)
    open(os.path.join(dst_dir, os.path.basename(src)), "w").write("\n".join(lines) + "\n")
    return w0, w[k][2:]


def probe_lvs(setdir, work):
    src = os.path.join(PROBE_REF, PROBE + ".spice")
    lines = []
    for name, factor in (("d_kitset_lvs", LVS_PAST), ("c_kitset_lvs", LVS_INSIDE),
                         ("d_kitset_lvs_down", LVS_PAST_DOWN), ("c_kitset_lvs_down", LVS_INSIDE_DOWN)):
        ref = os.path.join(work, name, "ref")
        w0, w = scaled_netlist(src, ref, "XP", factor)
        cmd = [sys.executable, os.path.join(FLOW, "signoff.py"), setdir, os.path.join(work, name), "--name", name,
               "--checks", "lvs", "--ref-dir", ref]
        if name.startswith("d_"):
            cmd += ["--expect", rf"lvs=property w {re.escape(w0)}0* vs {re.escape(w)}\b"]
        run(cmd, os.path.join(work, name + ".log"))
        res = os.path.join(work, name, "results.txt")
        got = open(res).read().splitlines() if os.path.exists(res) else [f"FAIL {name} {PROBE} lvs: no result (see {name}.log)"]
        lines += [l.replace(" lvs ", f" lvs [XP w {w0} -> {w}, x{factor}] ", 1) for l in got]
    return lines


def probe_space(setdir, work):
    """flow/faults.py's space class on the probe (5 nm under li.3, and its control at li.3)."""
    lines = []
    for name, extra in (("d_kitset_space", ["--by", "5"]), ("c_kitset_space", ["--control"])):
        w = os.path.join(work, name)
        run([sys.executable, os.path.join(FLOW, "faults.py"), "space", "--cells", os.path.join(setdir, "cells.txt"),
             "--from", setdir, "--work", w] + extra, os.path.join(work, name + ".log"))
        res = os.path.join(w, "results.txt")
        got = open(res).read().splitlines() if os.path.exists(res) else [f"FAIL {name} {PROBE} no result (see {name}.log)"]
        lines += [re.sub(r"^(PASS|FAIL) f_space(_control)? ", rf"\1 {name} ", l) for l in got]
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["judge", "cases", "signoff", "probe", "same"])
    ap.add_argument("files", nargs="*")
    ap.add_argument("--set")
    ap.add_argument("--open", default=gates.OPEN)
    ap.add_argument("--specs", default=SPECS, help="the set's specs and circuit netlists (tests/cases/kitset)")
    ap.add_argument("--report")
    ap.add_argument("--name")
    ap.add_argument("--work")
    ap.add_argument("--cases", action="store_true")
    a = ap.parse_args()
    if a.what == "judge":
        lines, text = judge_set(a.set, a.open, a.name or "kitset", os.path.abspath(a.specs))
        if a.report:
            os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
            open(a.report, "w").write(text)
    elif a.what == "cases":
        lines = judge_cases(a.set, a.open, os.path.abspath(a.work), os.path.abspath(a.specs))
    elif a.what == "signoff":
        lines = signoff_set(os.path.abspath(a.set), os.path.abspath(a.work), os.path.abspath(a.specs))
    elif a.what == "probe":
        work = os.path.abspath(a.work)
        lines = probe_lvs(os.path.abspath(a.set), work) + probe_space(os.path.abspath(a.set), work)
    elif a.cases:
        lines = report_cases(os.path.abspath(a.work))
    else:
        if len(a.files) != 2:
            ap.error("same CHECK.md COMMITTED.md")
        lines = [same_verdict(a.name or f"reports {os.path.basename(a.files[1])}", *a.files)]
    if lines:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
