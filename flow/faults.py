#!/usr/bin/env python3
"""Fault campaign: every library cell damaged by each class, every damaged copy must be caught.

Classes (one damaged set per class holding every cell of CELLS.txt; one tool run per class):
  space    one li1 rect grown toward a neighbour shape until their gap is li.3 less 5 or 10 nm
           (seeded, or --by NM; the manufacturing grid is 5 nm; nothing moves, so its contacts stay
           enclosed): Magic drc(full) AND the kit's KLayout deck must both report li.3, with a
           marker within 10 nm of the gap made, and no other rule, on the cell between kit taps
  contact  the only contact of a poly node removed: LVS names the node left without a match, and
           the model-vs-simulation check fails: the damaged extraction simulated as is and with
           the gate left floating held at each rail (a floating gate takes any level; a
           parallel finger's gate floating low or high changes the function at one of them)
  swap     two inputs of the cell swapped (its last input, the select or enable, with its
           first): LVS and the model-vs-simulation check fail
  lef      a LEF pin RECT moved 0.3 um off its shape: the LEF-vs-GDS check fails
  lib      every cell_rise/cell_fall of the cell halved in the tt Liberty: the arc
           re-simulation check fails
--control (space, lef): the same runs with a legal change to exactly the rule, which must be
caught by nothing (a li1 rect grown by at least 5 nm to exactly li.3 from its neighbour: Magic
drc(full) and the KLayout deck must both report 0 errors of any rule in the context; a pin moved
0 um: lef_vs_gds must pass); a missing result or a failure for another reason is no verdict, a
FAIL: the campaign's verdicts can fail both ways. Every space line names the rules each tool
reported, with counts.
Each (class, cell) gives one line `PASS|FAIL f_<class> cell caught by ... | NOT caught ...`.

Usage:
  faults.py CLASS --cells CELLS.txt --work DIR [--seed N] [class inputs]   -> DIR/results.txt
  faults.py report --cells CELLS.txt --results R1 R2 ... --out reports/faults.md
Class inputs: space/contact/swap: --from SETDIR (build/cells) --models DIR (Verilog, reference
netlists); lef: --lef LIB.lef --gds DIR; lib: --lib LIB --netlists DIR (extracted, with caps).
"""
import argparse
import os
import random
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import signoff  # noqa: E402

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
CF = os.path.join(ROOT, "target/release/crossfinger")
EDA_PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
SPACE_LAYERS = {"li1": "li.3", "met1": "m1.2", "poly": "poly.2"}
CLASSES = {
    "space": "spacing cut 5-10 nm (grown rect)",
    "contact": "only contact of a node removed",
    "swap": "two inputs swapped",
    "lef": "LEF pin moved off its shape",
    "lib": "Liberty delay halved",
}


def sh(cmd, log):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise SystemExit(f"faults: {' '.join(cmd[:3])} ... failed (see {log})")


def model_inputs(models, cell):
    sys.path.insert(0, os.path.join(FLOW, "spice"))
    import funcsim
    return funcsim.model_ports(os.path.join(models, cell + ".v"), cell)[0]


def results_of(path):
    """`PASS|FAIL set cell check detail` lines -> {(cell, check): (ok, detail)}."""
    out = {}
    for l in open(path).read().splitlines():
        w = l.split(" ", 4)
        if len(w) >= 4 and w[0] in ("PASS", "FAIL"):
            out[(w[2], w[3])] = (w[0] == "PASS", w[4] if len(w) > 4 else "")
    return out


def damage_set(a, spec_lines, work):
    """One `crossfinger damage --spec` run: the damaged set in work/set."""
    spec = os.path.join(work, "spec.txt")
    open(spec, "w").write("\n".join(spec_lines) + "\n")
    sh([CF, "damage", "--spec", spec, "--from", a.from_, "--out", os.path.join(work, "set")], os.path.join(work, "damage.log"))
    return os.path.join(work, "set")


def floating_gates(netlist, cell):
    """Nets of `.subckt cell` that only gates touch (no drain, source or bulk, not a port): a
    gate left floating by the damage."""
    ports, devs = signoff.subckt(netlist, cell)
    gates, other = set(), set()
    for w in (line.split() for line in devs):
        if w[0][0] in "Xx" and len(w) > 5:
            d, g, s_, b = w[1:5]
            gates.add(g)
            other.update((d, s_, b))
    return sorted(gates - other - set(ports))


def funcsim(a, setdir, work):
    """Extract the damaged set with caps (one Magic), simulate against the models (tt): as
    extracted, and for the cells with a floating gate also with that gate held at VGND and at
    VPWR (a floating gate takes any level). {cell: [(ok, detail, how)]}, one entry per run."""
    ext = os.path.join(work, "ext")
    sh([os.path.join(FLOW, "magic/cap.sh"), os.path.join(setdir, "array.gds"), os.path.join(setdir, "cells.txt"), ext],
       os.path.join(work, "cap.log"))
    cells = open(os.path.join(setdir, "cells.txt")).read().split()

    def sim(netdir, cells_file, tag):
        out = os.path.join(work, tag)
        sh([sys.executable, os.path.join(FLOW, "spice/funcsim.py"), "--cells", cells_file, "--netlists", netdir,
            "--models", a.models, "--out", out, "--corners", "tt", "--name", "sim"], os.path.join(work, tag + ".log"))
        return {c: r for (c, _), r in results_of(os.path.join(out, "results.txt")).items()}
    runs = {c: [] for c in cells}
    for c, r in sim(ext, os.path.join(setdir, "cells.txt"), "sim").items():
        runs.setdefault(c, []).append(r + ("as extracted",))
    floating = {c: floating_gates(os.path.join(ext, c + ".cap.spice"), c) for c in cells
                if os.path.exists(os.path.join(ext, c + ".cap.spice"))}
    floating = {c: f for c, f in floating.items() if f}
    for rail in ("VGND", "VPWR") if floating else ():
        d = os.path.join(work, "ext_" + rail)
        os.makedirs(d, exist_ok=True)
        for c, nets in floating.items():
            text = open(os.path.join(ext, c + ".cap.spice")).read()
            held = "".join(f"Vheld{k} {n} {rail} 0\n" for k, n in enumerate(nets))
            text = re.sub(r"^(\.ends\b)", lambda m: held + m.group(1), text, count=1, flags=re.M | re.I)
            open(os.path.join(d, c + ".cap.spice"), "w").write(text)
        open(os.path.join(d, "cells.txt"), "w").write("\n".join(floating) + "\n")
        for c, r in sim(d, os.path.join(d, "cells.txt"), "sim_" + rail).items():
            runs[c].append(r + (f"floating gate {' '.join(floating[c])} held at {rail}",))
    return runs


def tap_width():
    """Width of the kit tap rows.py puts left of each cell (from the kit LEF)."""
    pdk = kit.root()
    text = open(os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")).read()
    m = re.search(r"MACRO sky130_fd_sc_hd__tapvpwrvgnd_1\b.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    if not m:
        raise SystemExit("faults: no tapvpwrvgnd_1 SIZE in the kit LEF")
    return float(m.group(1))


def gap_box(move):
    """The gap between the moved rect and its neighbour, from the damage log line (um)."""
    r = [float(v) for v in re.findall(r"-?\d+\.?\d*", " ".join(re.findall(r"\(([-\d.]+, [-\d.]+)\)", move)))]
    if len(r) != 8:
        return None
    a, b = r[:4], r[4:]
    xs = sorted([a[0], a[2], b[0], b[2]])
    ys = sorted([a[1], a[3], b[1], b[3]])
    # the middle two coordinates on each axis bound the region between the facing edges
    return (xs[1], ys[1], xs[2], ys[2])


# A DRC marker counts for a planted gap when it lies within this many nm of it.
NEAR_NM = 10


def near(gap, box, dx):
    """A marker box (x0 y0 x1 y1 um, shifted by dx) within NEAR_NM of the gap, on the 1 nm grid
    (the reports print um to 3 decimals)."""
    if gap is None or len(box) != 4:
        return False
    nm = lambda v: round(v * 1000)
    x0, y0, x1, y1 = nm(box[0] + dx), nm(box[1]), nm(box[2] + dx), nm(box[3])
    g0, g1, g2, g3 = (nm(v) for v in gap)
    return x0 <= g2 + NEAR_NM and x1 >= g0 - NEAR_NM and y0 <= g3 + NEAR_NM and y1 >= g1 - NEAR_NM


def kbox(item):
    """`li.3 in CELL at (x0,y0;x1,y1)` -> [x0, y0, x1, y1]."""
    m = re.search(r"at \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)", item)
    return [float(v) for v in m.groups()] if m else []


def run_space(a, cells, rng, work):
    by = {c: 0 if a.control else a.by if a.by is not None else rng.choice([5, 10]) for c in cells}
    spec = [f"{c} space:li1:{by[c]}" for c in cells]
    setdir = damage_set(a, spec, work)
    # the cells between kit taps, as in the clean check (no abutment rows: one cell per context)
    tapped = os.path.join(work, "tapped.gds")
    sh([EDA_PY, os.path.join(FLOW, "klayout/rows.py"), os.path.join(setdir, "array.gds"), os.path.join(setdir, "cells.txt"),
        tapped, os.path.join(work, "drc_cells.txt"), "--no-abutment"], os.path.join(work, "rows.log"))
    out = os.path.join(work, "signoff")
    sh([sys.executable, os.path.join(FLOW, "signoff.py"), setdir, out, "--name", "f_space", "--checks", "mdrc,kdrc",
        "--drc-gds", tapped, "--drc-top", "drc_array", "--drc-cells", os.path.join(work, "drc_cells.txt")],
       os.path.join(work, "signoff.log"))
    rule = SPACE_LAYERS["li1"]
    moves = dict(re.findall(r"^(\S+): damage: (grew .*)$", open(os.path.join(work, "damage.log")).read(), re.M))
    tap = tap_width()

    def mrule(l):
        """The rule of a Magic error line (`ERR text (rule)<TAB>box`), else its text."""
        text = l[4:].split("\t")[0].strip()
        m = re.search(r"\((\S+)\)$", text)
        return m.group(1) if m else text

    def counted(names):
        return ", ".join(f"{n} x{names.count(n)}" for n in sorted(set(names))) or "none"
    lines = []
    for c in cells:
        t = c + "__tapped"
        gap = gap_box(moves.get(c, ""))
        raw = os.path.join(out, t + ".mdrc.raw")
        merrs = [l for l in open(raw).read().splitlines() if l.startswith("ERR ")] if os.path.exists(raw) else []
        # Magic reports in the context's frame: the cell sits right of a kit tap
        mhit = [l for l in merrs if mrule(l) == rule and near(gap, [float(v) for v in l.split("\t")[1].split()], -tap)]
        kfile = os.path.join(out, t + ".kdrc")
        kitems = [l for l in open(kfile).read().splitlines()[1:] if l.strip()] if os.path.exists(kfile) else []
        # KLayout reports in the frame of the cell the marker is in: our cell's own
        khit = [l for l in kitems if l.split(" ")[0] == rule and l.split(" ")[2] == c and near(gap, kbox(l), 0.0)]
        mrules, krules = [mrule(l) for l in merrs], [l.split(" ")[0] for l in kitems]
        other = sorted(set(r for r in mrules + krules if r != rule))
        what = f"li1 gap {by[c]} nm under {rule}: {moves.get(c, 'no growth logged')}"
        reported = f"mdrc {len(merrs)} errors ({counted(mrules)}), kdrc {len(kitems)} items ({counted(krules)})"
        # both tools ran to the end on this context (a control passes only on real runs)
        mdone = os.path.exists(raw) and any(l.startswith("DONE ") for l in open(raw).read().splitlines())
        kdone = os.path.exists(kfile) and open(kfile).readline().startswith(("PASS", "FAIL"))
        if not (mdone and kdone) or gap is None:
            lines.append(f"FAIL f_space {c} no verdict: Magic {'finished' if mdone else 'gave no finished result'}, "
                         f"KLayout {'finished' if kdone else 'gave no result'}, gap {'found' if gap else 'not logged'}; {what}")
        elif a.control and (merrs or kitems):
            # the control is a legal change: any error of any rule, anywhere in the context, is a catch
            by_tool = "+".join(n for n, e in (("mdrc", merrs), ("kdrc", kitems)) if e)
            lines.append(f"PASS f_space {c} caught by {by_tool} [{rule} -{by[c]} nm]: {reported}; {what}")
        elif a.control:
            lines.append(f"FAIL f_space {c} NOT caught [{rule} -{by[c]} nm]: {reported}; {what}")
        elif mhit and khit and not other:
            lines.append(f"PASS f_space {c} caught by mdrc+kdrc [{rule} -{by[c]} nm]: mdrc {len(mhit)} {rule} at the gap, "
                         f"kdrc {len(khit)} {rule} at the gap; {reported}; {what}")
        else:
            why = f"; other rules reported: {', '.join(other)}" if other else ""
            lines.append(f"FAIL f_space {c} NOT caught [{rule} -{by[c]} nm]: mdrc {len(mhit)} {rule} at the gap, kdrc {len(khit)} "
                         f"{rule} at the gap{why}; {reported}; {what}")
    return lines


def run_lvs_sim(a, cells, spec, name, work):
    setdir = damage_set(a, spec, work)
    out = os.path.join(work, "signoff")
    sh([sys.executable, os.path.join(FLOW, "signoff.py"), setdir, out, "--name", name, "--checks", "lvs", "--ref-dir", a.models],
       os.path.join(work, "signoff.log"))
    lvs = results_of(os.path.join(out, "results.txt"))
    sims = funcsim(a, setdir, work)
    what = dict(re.findall(r"^(\S+): (damage: .*)$", open(os.path.join(work, "damage.log")).read(), re.M))

    def tag(c):
        w = what.get(c, "")
        m = re.search(r"swapped pins (\S+) and (\S+)", w) or re.search(r"licon of a poly node at (\(.*?\)) um", w)
        return (f"{m.group(1)}<->{m.group(2)}" if m.lastindex == 2 else f"licon at {m.group(1)}") if m else "?"
    lines = []
    for c in cells:
        lok, ldet = lvs.get((c, "lvs"), (True, "no LVS result"))
        # caught for the right reason: netgen compared and named a mismatch (a net or pin
        # without a match: only a judged comparison names one), ngspice ran and the circuit
        # differs from the model (a missing netlist or run is no catch)
        lok = lok or not re.search(r"\b(net|pin) \S+ unmatched", ldet)
        runs = sims.get(c) or [(True, "no simulation result", "not run")]
        caught = [(d, how) for ok, d, how in runs if not ok and " vectors differ" in d]
        sok = not caught
        sdet = (f"{caught[0][0]} ({caught[0][1]})" if caught else
                "; ".join(f"{d} ({how})" for _, d, how in runs))
        if not lok and not sok:
            lines.append(f"PASS {name} {c} caught by lvs+sim [{tag(c)}]: lvs {ldet}; sim tt {caught[0][0].split(':')[0]} "
                         f"({caught[0][1]}); {what.get(c, '')}")
        else:
            lines.append(f"FAIL {name} {c} NOT caught [{tag(c)}]: lvs {'caught' if not lok else 'passed'} ({ldet}), "
                         f"sim {'caught' if not sok else 'passed'} ({sdet}); {what.get(c, '')}")
    return lines


def run_contact(a, cells, rng, work):
    return run_lvs_sim(a, cells, [f"{c} contact:{rng.randrange(1000)}" for c in cells], "f_contact", work)


def run_swap(a, cells, rng, work):
    spec = []
    for c in cells:
        ins = model_inputs(a.models, c)
        if len(ins) < 2:
            raise SystemExit(f"faults swap: {c} has one input ({ins}): give it an inner-node cut instead")
        spec.append(f"{c} swap:{ins[-1]},{ins[0]}")
    return run_lvs_sim(a, cells, spec, "f_swap", work)


def run_lef(a, cells, rng, work):
    dmg = os.path.join(work, "damaged.lef")
    dx = "0" if a.control else "0.3"
    sh([sys.executable, os.path.join(FLOW, "damage_lef.py"), a.lef, ",".join(cells), dx, dmg], os.path.join(work, "damage.log"))
    res = os.path.join(work, "lvg.txt")
    sh([EDA_PY, os.path.join(FLOW, "klayout/lef_vs_gds.py"), dmg, a.gds, res, "--name", "f_lef"], os.path.join(work, "lvg.log"))
    got = results_of(res)
    moved = dict(re.findall(r"^damage: (\S+) pin (\S+) RECT", open(os.path.join(work, "damage.log")).read(), re.M))
    lines = []
    for c in cells:
        pin = moved.get(c, "?")
        if (c, "lef") not in got or c not in moved:
            # a control passes only on a real run of the moved pin
            lines.append(f"FAIL f_lef {c} no verdict [pin {pin} +{dx} um]: " + ("no lef_vs_gds result" if c in moved else "no pin moved"))
            continue
        ok, det = got[(c, "lef")]
        if not ok and f"pin {pin} RECT" not in det:
            # failed, but not for the moved pin (e.g. no GDS): neither a catch nor a clean run
            lines.append(f"FAIL f_lef {c} no verdict [pin {pin} +{dx} um]: lef_vs_gds failed for another reason: {det}")
            continue
        lines.append(f"PASS f_lef {c} caught by lef_vs_gds [pin {pin} +{dx} um]: {det}" if not ok
                     else f"FAIL f_lef {c} NOT caught [pin {pin} +{dx} um]: lef_vs_gds {det}")
    return lines


def run_lib(a, cells, rng, work):
    dmg = os.path.join(work, "damaged.lib")
    sh([sys.executable, os.path.join(FLOW, "damage_lib.py"), a.lib, ",".join(cells), dmg], os.path.join(work, "damage.log"))
    res = os.path.join(work, "arc.txt")
    sh([sys.executable, os.path.join(FLOW, "spice/arc_check.py"), "--lib", dmg, "--corner", "tt", "--netlists", a.netlists,
        "--work", os.path.join(work, "arc"), "--out", res, "--name", "f_lib"], os.path.join(work, "arc.log"))
    got = {}
    for l in open(res).read().splitlines():
        w = l.split(" ", 4)
        got[w[2]] = (w[0] == "PASS", w[4] if len(w) > 4 else "")
    lines = []
    for c in cells:
        ok, det = got.get(c, (True, "no result"))
        ok = ok or " sim vs " not in det  # simulated and off the table, not merely not simulated
        lines.append(f"PASS f_lib {c} caught by arc_check [delays /2]: {det}" if not ok else f"FAIL f_lib {c} NOT caught [delays /2]: arc_check {det}")
    return lines


# The double-height cells' damaged copies live in their own stages (d_double, lef_double,
# dliberty, d_cmpffe_*): per (cell, class) the PASS lines that must all be present, and the entry.
# A class that cannot apply to a cell says why.
DOUBLE = {
    ("cf__cmpffe_1", "space"): ([r"d_double_space cf__cmpffe_1__tapped mdrc caught \[li\\\.3\]: .*li\.3", r"d_double_space cf__cmpffe_1__tapped kdrc caught \[li\\\.3\]: .*li\.3"],
                                "mdrc + kdrc (li.3 -10 nm)"),
    ("cf__cmbias_1", "space"): ([r"d_double_space cf__cmbias_1__tapped mdrc caught \[li\\\.3\]: .*li\.3", r"d_double_space cf__cmbias_1__tapped kdrc caught \[li\\\.3\]: .*li\.3"],
                                "mdrc + kdrc (li.3 -10 nm)"),
    ("cf__cmpffe_1", "contact"): ([r"d_cmpffe_layout_m6 cf__cmpffe_1 lvs caught", r"d_cmpffe_m6 tt damage caught"],
                                  "lvs (M6's eight gate contacts, two poly nodes) + sim of the schematic with M6 cut"),
    ("cf__cmbias_1", "contact"): ([r"d_double_novia cf__cmbias_1 lvs caught"], "lvs (the VBIAS via1 removed)"),
    ("cf__cmpffe_1", "swap"): ([r"d_cmpffe_layout_swap cf__cmpffe_1 lvs caught", r"d_cmpffe_swap tt damage caught"],
                               "lvs (D<->EN_B labels) + sim of the schematic with D<->EN_B"),
    ("cf__cmbias_1", "swap"): (None, "n/a (one signal pin)"),
    ("cf__cmpffe_1", "lef"): ([r"d_lef_double cf__cmpffe_1 caught"], "lef_vs_gds (pin +0.5 um)"),
    ("cf__cmbias_1", "lef"): ([r"d_lef_double cf__cmbias_1 caught"], "lef_vs_gds (pin +0.5 um)"),
    ("cf__cmpffe_1", "lib"): ([r"d_dliberty tt_025C_1v80 delays halved caught"], "dlib_check vs bench (delays /2)"),
    ("cf__cmbias_1", "lib"): (None, "n/a (no timing arc)"),
}


def double_rows(paths):
    text = "\n".join(open(p).read() for p in paths if os.path.exists(p))
    rows = {}
    for (cell, k), (pats, entry) in DOUBLE.items():
        if pats is None:
            rows.setdefault(cell, {})[k] = entry
        elif all(re.search(r"^PASS " + pat, text, re.M) for pat in pats):
            rows.setdefault(cell, {})[k] = entry
        else:
            rows.setdefault(cell, {})[k] = f"**NOT caught** ({entry})"
    return rows


def report(a, cells):
    rows = {c: {} for c in cells}
    for path in a.results:
        for l in open(path).read().splitlines():
            w = l.split(" ", 3)
            if len(w) < 3 or not w[1].startswith("f_"):
                continue
            k = w[1][2:]
            m = re.match(r"(?:caught by (\S+)|NOT caught) \[(.*?)\]", w[3])
            if w[0] == "PASS" and m and m.group(1):
                rows.setdefault(w[2], {})[k] = f"{m.group(1).replace('+', ' + ')} ({m.group(2)})"
            else:
                rows.setdefault(w[2], {})[k] = f"**NOT caught** ({m.group(2) if m else '?'})"
    seeds = sorted({open(os.path.join(os.path.dirname(p), "seed.txt")).read().split()[1] for p in a.results
                    if os.path.exists(os.path.join(os.path.dirname(p), "seed.txt"))})
    md = ["# Fault campaign", "",
          "Regenerated by `make check` (`flow/faults.py`). Every library cell is damaged by each class on a copy in",
          "`build/check/faults_<class>/`; each entry names the checks that caught the damaged copy (all of them",
          "must catch it, else the line is a FAIL) and, in brackets, the damage. Seed " + (", ".join(seeds) or "?") + ".", "",
          "| class | damage | must be caught by |", "|---|---|---|",
          "| space | one li1 rect grown toward its neighbour so that li.3 (0.17 um) is violated by 5 or 10 nm (nothing moves: its contacts stay enclosed) | Magic drc(full) and the kit KLayout deck, both reporting li.3 at the gap and no other rule, cell between kit taps |",
          "| contact | the only licon of a poly node removed | LVS (netgen, naming a net or pin without a match), and simulation vs Verilog model: the damaged extraction as is, and with the gate it left floating held at VGND and at VPWR (a floating gate takes any level; the line names the run that differs) |",
          "| swap | the cell's last input (select/enable) swapped with its first | LVS (naming a net or pin without a match) and simulation vs Verilog model |",
          "| lef | first pin RECT of the macro moved 0.3 um | LEF-vs-GDS |",
          "| lib | every cell_rise/cell_fall of the cell halved (tt) | arc re-simulation |","",
          "Controls (`f_space_control`, `f_lef_control` lines of the check): the same runs with a legal change to",
          "exactly the rule, caught by nothing: a li1 rect grown to exactly 0.17 um from its neighbour (Magic",
          "drc(full) and the KLayout deck both report 0 errors of any rule in the context; each line names the",
          "rules reported) and a pin moved 0 um (LEF-vs-GDS must pass); a missing result is no verdict, a FAIL.",
          "The clean stages of the check (`cells`, `cells_sim`, `lef`, `liberty`) run the same tools on the",
          "undamaged cells and pass.", "",
          "| cell | " + " | ".join(CLASSES) + " |", "|---" * (len(CLASSES) + 1) + "|"]
    for c in cells:
        md.append(f"| {c} | " + " | ".join(rows[c].get(k, "**not run**") for k in CLASSES) + " |")
    drows = double_rows(a.double) if a.double else {}
    if drows:
        md += ["", "Double-height cells: the same classes, damaged in their own stages (`d_double`, `lef_double`,",
               "`dliberty`; the simulation of a swap or a cut on the schematic in `d_cmpffe_swap`, `d_cmpffe_m6`).", "",
               "| cell | " + " | ".join(CLASSES) + " |", "|---" * (len(CLASSES) + 1) + "|"]
        for c in sorted(drows):
            md.append(f"| {c} | " + " | ".join(drows[c][k] for k in CLASSES) + " |")
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    open(a.out, "w").write("\n".join(md) + "\n")
    missing = [(c, k) for c in cells for k in CLASSES if k not in rows[c]]
    nc = sum(1 for c in cells for k in CLASSES if k in rows[c] and not rows[c][k].startswith("**"))
    dbad = [(c, k) for c in drows for k in CLASSES if drows[c][k].startswith("**")]
    out = []
    if a.double:
        out = [("FAIL faults report double-height " + "; ".join(f"{c} {k}: {drows[c][k]}" for c, k in dbad)) if dbad
               else f"PASS faults report double-height cells {', '.join(sorted(drows))} in {a.out}, every applicable class caught"]
    if missing:
        return out + [f"FAIL faults report single-height {a.out} misses {len(missing)} class/cell results, e.g. {missing[0]}"]
    return out + [f"PASS faults report single-height {a.out}: {len(CLASSES)} classes x {len(cells)} cells, {nc} caught"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=list(CLASSES) + ["report"])
    ap.add_argument("--cells", required=True)
    ap.add_argument("--work")
    ap.add_argument("--seed", type=int, default=int(os.environ.get("FAULT_SEED", "6")))
    ap.add_argument("--by", type=int, help="space: the cut in nm (default 5 or 10, seeded)")
    ap.add_argument("--from", dest="from_")
    ap.add_argument("--models")
    ap.add_argument("--lef")
    ap.add_argument("--gds")
    ap.add_argument("--lib")
    ap.add_argument("--netlists")
    ap.add_argument("--results", nargs="*", default=[])
    ap.add_argument("--double", nargs="*", default=[], help="report: results of the double-height cells' damage stages")
    ap.add_argument("--out")
    ap.add_argument("--control", action="store_true",
                    help="space/lef: the same run with a legal change to exactly the rule (a li1 rect grown to "
                         "exactly li.3, a pin moved 0 um); every cell must then be caught by nothing (space: 0 DRC "
                         "errors of any rule in both tools), on a real run")
    a = ap.parse_args()
    cells = open(a.cells).read().split()
    if not cells:
        raise SystemExit(f"faults: {a.cells} lists no cell")
    if a.what == "report":
        lines = report(a, cells)
        print("\n".join(lines))
        return 0
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    # one generator per class, seeded from the seed and the class name: classes are independent
    rng = random.Random(f"{a.seed}:{a.what}")
    t = time.time()
    lines = globals()["run_" + a.what](a, cells, rng, work)
    if a.control:
        if a.what not in ("space", "lef"):
            raise SystemExit("faults: --control is for space and lef")
        # a control is clean only where the tools ran and reported nothing: a `no verdict` line
        # (a missing result, a failure for another reason) stays a FAIL
        legal = " control (a legal change to exactly the rule) "

        def flip(l):
            body = l[4:].replace(f" f_{a.what} ", f" f_{a.what}_control ", 1)
            if " no verdict" in l.split(":")[0]:
                return "FAIL" + body
            if l.startswith("FAIL"):
                return "PASS" + body.replace(" NOT caught ", legal + "caught by nothing, as it must be ", 1)
            return "FAIL" + body.replace(" caught by ", legal + "wrongly caught by ", 1)
        lines = [flip(l) for l in lines]
    dt = time.time() - t
    print(f"faults {a.what}{' --control' if a.control else ''}: seed {a.seed}, {len(cells)} cells, "
          f"{sum(l.startswith('PASS') for l in lines)} PASS, {dt:.1f}s")
    open(os.path.join(work, "results.txt"), "w").write("\n".join(lines) + "\n")
    open(os.path.join(work, "seed.txt"), "w").write(f"seed {a.seed}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
