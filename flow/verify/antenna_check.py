#!/usr/bin/env python3
"""Antenna data of our LEF abstracts against the circuit and the layout (stage `antenna`).

Each signal pin of each cell: its ANTENNAGATEAREA must be the gate area its net drives in the
cell's schematic (the sum of W x L over every finger whose gate is the pin, one X line a finger),
within GATE_TOL, and absent where the net gates nothing; its ANTENNADIFFAREA must be the
source/drain area Magic extracts on the net (the sum of AS and AD over the extracted devices'
terminals on it), within DIFF_TOL, and absent where the net reaches no source or drain in the
schematic. A router's antenna check reads these numbers: without them a net whose sinks are our
cells counts no gate, and its verdict says nothing of them.

Usage: antenna_check.py check --lef LEF --cells CELLS.txt --schematics DIR --extracted DIR
                              [--name antenna] [--plant]
         one verdict a cell: `PASS|FAIL <name> <cell> lef ...`; with --plant, damaged copies of
         the LEF (one pin's gate area removed, doubled; one pin's diffusion area removed, halved),
         each must fail naming that cell and pin: `PASS|FAIL d_<name> <kind> <cell> <pin> ...`
       antenna_check.py case DIR --root ROOT   an independent case (case.toml: [[pin]] cell, pin,
                                               gate_area_um2, diffusion; lef_single, lef_double)
"""
import argparse
import os
import re
import sys
import tomllib

GATE_TOL = 0.01   # a pin's gate area within 1 % of the schematic's (spec/limits.toml, [gate.antenna_gate])
DIFF_TOL = 0.05   # its diffusion area within 5 % of the extracted one ([gate.antenna_diff])
KEYS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
POWER = {"VPWR", "VGND", "VPB", "VNB"}


def lef_pins(text):
    """{cell: {pin: {key: value}}} of every signal pin (its ANTENNA* lines; {} when none)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(2), re.M | re.S):
            if p.group(1) in POWER:
                continue
            pins[p.group(1)] = {k: float(v) for k, v in re.findall(r"^\s*(ANTENNA\w+)\s+([\d.eE+-]+)\s*;", p.group(2), re.M)}
        out[m.group(1)] = pins
    return out


def devices(path, cell):
    """[(d, g, s, w um, l um, ad, as)] of the .subckt `cell` (ad/as None when not written)."""
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no .subckt {cell}")
    body = re.sub(r"\n\+", " ", m.group(0))
    out = []
    for line in body.splitlines():
        f = line.split()
        if not f or f[0][0].upper() != "X" or len(f) < 6:
            continue
        kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
        num = lambda k: float(kv[k]) if k in kv else None
        out.append((f[1], f[2], f[3], num("w"), num("l"), num("ad"), num("as")))
    return out


def schematic_areas(devs, pin):
    """(gate area um2, whether the net reaches a source or drain) of `pin` in a schematic."""
    gate = sum(w * l for d, g, s, w, l, _, _ in devs if g == pin)
    return gate, any(pin in (d, s) for d, g, s, *_ in devs)


def extracted_diff(devs, pin):
    """The source/drain area Magic extracts on `pin`: AD of drains and AS of sources on it."""
    return sum((ad or 0.0) * (d == pin) + (as_ or 0.0) * (s == pin) for d, g, s, w, l, ad, as_ in devs)


def near(value, ref, tol):
    return abs(value - ref) <= tol * abs(ref)


def pin_faults(pin, ant, gate, reaches, diff):
    """Why one pin's LEF antenna data is wrong ([] when right)."""
    bad = []
    g = ant.get("ANTENNAGATEAREA")
    if gate > 0 and g is None:
        bad.append(f"{pin}: no ANTENNAGATEAREA, the schematic gates {gate:.4g} um2")
    elif gate > 0 and not near(g, gate, GATE_TOL):
        bad.append(f"{pin}: ANTENNAGATEAREA {g:g}, the schematic's {gate:.4g} um2")
    elif gate == 0 and g is not None:
        bad.append(f"{pin}: ANTENNAGATEAREA {g:g} on a net that gates nothing")
    a = ant.get("ANTENNADIFFAREA")
    if reaches and a is None:
        bad.append(f"{pin}: no ANTENNADIFFAREA, the net reaches {diff:.4g} um2 of source/drain")
    elif reaches and not near(a, diff, DIFF_TOL):
        bad.append(f"{pin}: ANTENNADIFFAREA {a:g}, extracted {diff:.4g} um2")
    elif not reaches and a is not None:
        bad.append(f"{pin}: ANTENNADIFFAREA {a:g} on a net that reaches no source or drain")
    return bad


def judge_cell(name, cell, pins, sch, ext):
    """`PASS|FAIL <name> <cell> lef ...` from the LEF's pins of `cell` and its two netlists."""
    if not pins:
        return f"FAIL {name} {cell} lef no signal pin in the LEF"
    bad, said = [], []
    for pin, ant in pins.items():
        gate, reaches = schematic_areas(sch, pin)
        diff = extracted_diff(ext, pin)
        bad += pin_faults(pin, ant, gate, reaches, diff)
        said.append(f"{pin} gate {ant.get('ANTENNAGATEAREA', 0):g}/{gate:.4g}, diff {ant.get('ANTENNADIFFAREA', 0):g}/{diff:.4g}")
    if bad:
        return f"FAIL {name} {cell} lef " + "; ".join(bad)
    return f"PASS {name} {cell} lef every pin's antenna data (LEF/circuit um2): " + ", ".join(said)


# Damaged copies of a LEF: (kind, key, what is done to the value: None removes the line)
PLANTS = [("gate_removed", "ANTENNAGATEAREA", None), ("gate_doubled", "ANTENNAGATEAREA", 2.0),
          ("diff_removed", "ANTENNADIFFAREA", None), ("diff_halved", "ANTENNADIFFAREA", 0.5)]


def planted(pins, key, factor):
    """A copy of one cell's pins with the first pin that has `key` changed: (copy, that pin)."""
    for pin, ant in pins.items():
        if key in ant:
            copy = {p: dict(a) for p, a in pins.items()}
            if factor is None:
                del copy[pin][key]
            else:
                copy[pin][key] = ant[key] * factor
            return copy, pin
    return None, None


def block_reading(cell, pins, bare=None):
    """What the blocks' antenna gate (flow/openroad/block_judge.antenna_pins) says of `cell` placed
    in a block, its pins as this LEF gives them; `bare`: one pin stripped of its data."""
    import tempfile
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "openroad"))
    import block_judge
    rows = []
    for pin, ant in pins.items():
        g, d = ("-", "-") if pin == bare else (ant.get(KEYS[0], "-"), ant.get(KEYS[1], "-"))
        rows.append(f"ANTPIN {cell} {pin} {g} {d}")
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
        f.write("\n".join(rows + ["ANTPIN_DONE"]) + "\n")
    try:
        return block_judge.antenna_pins(f.name)
    finally:
        os.unlink(f.name)


def block_plants(name, cell, pins):
    """The blocks' antenna gate on this cell: every pin with its data passes (c_<name> block_complete),
    the first pin left bare is named (d_<name> block_bare)."""
    whole = block_reading(cell, pins)
    pin = next(iter(pins))
    bare = block_reading(cell, pins, pin)
    caught = any(f"{cell}/{pin}" in r for r in bare)
    return [f"{'PASS' if not whole else 'FAIL'} c_{name} block_complete {cell} the blocks' gate on its pins: "
            f"{'; '.join(whole) or 'every pin carries antenna data'}",
            f"{'PASS' if caught else 'FAIL'} d_{name} block_bare {cell} {pin} {'caught' if caught else 'NOT caught'}: "
            f"{'; '.join(bare) or 'no reason given'}"]


def check(a):
    lef = lef_pins(open(a.lef).read())
    lines = []
    for cell in open(a.cells).read().split():
        try:
            sch = devices(os.path.join(a.schematics, cell + ".spice"), cell)
            ext = devices(os.path.join(a.extracted, cell + ".cap.spice"), cell)
        except (OSError, ValueError) as e:
            lines.append(f"FAIL {a.name} {cell} lef {e}")
            continue
        pins = lef.get(cell, {})
        lines.append(judge_cell(a.name, cell, pins, sch, ext))
        if not a.plant:
            continue
        lines += block_plants(a.name, cell, pins) if pins else []
        for kind, key, factor in PLANTS:
            copy, pin = planted(pins, key, factor)
            if copy is None:
                continue
            line = judge_cell(a.name, cell, copy, sch, ext)
            caught = line.startswith("FAIL ") and f"{pin}: " in line
            lines.append(f"{'PASS' if caught else 'FAIL'} d_{a.name} {kind} {cell} {pin} "
                         f"{'caught' if caught else 'NOT caught'}: {line.split(' lef ', 1)[1]}")
    return lines


def case(folder, root):
    """The independent case: each listed pin's gate area and diffusion against both LEF files."""
    name = os.path.basename(os.path.normpath(folder))
    with open(os.path.join(folder, "case.toml"), "rb") as f:
        c = tomllib.load(f)
    lef = {}
    for key in ("lef_single", "lef_double"):
        lef.update(lef_pins(open(os.path.join(root, c[key])).read()))
    tol = c.get("tolerance", GATE_TOL)
    lines = []
    for p in c.get("pin", []):
        ant = lef.get(p["cell"], {}).get(p["pin"])
        where = f"case {name} {p['cell']} {p['pin']}"
        if ant is None:
            lines.append(f"FAIL {where} no such pin in the LEF files")
            continue
        g, want = ant.get("ANTENNAGATEAREA"), p["gate_area_um2"]
        ok_g = (g is None) if want == 0 else (g is not None and near(g, want, tol))
        d = ant.get("ANTENNADIFFAREA")
        ok_d = (d is not None and d > 0) if p["diffusion"] else d is None
        lines.append(f"{'PASS' if ok_g and ok_d else 'FAIL'} {where} ANTENNAGATEAREA {g} (the case's {want}), "
                     f"ANTENNADIFFAREA {d} (the case: {'some' if p['diffusion'] else 'none'})")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["check", "case"])
    ap.add_argument("folder", nargs="?")
    ap.add_argument("--lef")
    ap.add_argument("--cells")
    ap.add_argument("--schematics")
    ap.add_argument("--extracted")
    ap.add_argument("--name", default="antenna")
    ap.add_argument("--plant", action="store_true")
    ap.add_argument("--root", default=".")
    a = ap.parse_args()
    lines = check(a) if a.what == "check" else case(a.folder, a.root)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
