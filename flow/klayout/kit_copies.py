"""Copies of a kit cell that the "no cell of ours is a kit cell" gate must call copies, made at
run time from the kit's GDS (nothing of the kit is kept), each judged by that gate's own code
(flow/klayout/kit_xor.py: `closest` and `is_copy`), beside controls that must pass.

A copy is described in words (a case's `make`), one or more of:
  renamed                                   the kit cell as it is
  mirrored left-right | mirrored top-bottom | turned 180   about the centre of its boundary
  moved N nm|um to the right|left|up|down  every shape
  one W nm x H nm <layer> square added at (X, Y) um   layer diff, poly, li1 or met1
  one W nm x H nm square added on each of <layers> at (X, Y) um [and another on each at (X, Y) um]
  the project's own cell                    a cell of ours (its name in the entry's name), a control

Usage (klayout's Python):
  kit_copies.py check OURS.gds OUT [--name d_kitxor]   the check's own copies of sky130_fd_sc_hd__mux2_1
                                                       and its controls (cf__mux2_1, cf__einvp_1)
  kit_copies.py case DIR OURS.gds OUT                  the case folder's cells (case.toml: kit_cell,
                                                       [[cell]] name, make, expect `caught ...` or `passes`)
Prints `PASS|FAIL <name> <cell> ...` per cell: a copy caught naming the kit cell, a control passing.
"""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_xor  # noqa: E402

KIT_CELL = "sky130_fd_sc_hd__mux2_1"
LAYER_OF = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
# the check's own copies: (name, words), each must be caught; then cells of ours that must pass
CHECK = [("cf__copy_1", "renamed"), ("cf__mirror_1", "mirrored left-right"), ("cf__flip_1", "mirrored top-bottom"),
         ("cf__turn_1", "turned 180"), ("cf__shift_1", "moved 5 nm to the right"),
         ("cf__rise_1", "moved 5 nm up"), ("cf__speck_1", "one 1 nm x 1 nm li1 square added at (0, 1.3) um"),
         ("cf__moved_speck_1", "mirrored left-right, moved 10 nm to the left, one 5 nm x 5 nm met1 square added at (1.0, 1.0) um"),
         ("cf__far_specks_1", "mirrored top-bottom, moved 37 nm to the right, one 1 nm x 1 nm square added on each of diff, "
          "poly, li1 and met1 at (-4, -2) um and another on each at (9, 7) um"),
         ("cf__far_specks_2", "turned 180, moved 2 um to the left, one 3 nm x 3 nm square added on each of diff, poly, li1 "
          "and met1 at (12, -6) um and another on each at (-7, 9) um")]
CONTROLS = ["cf__mux2_1", "cf__einvp_1"]


class Words(Exception):
    pass


def make(db, kit, ours, out, name, words, kit_cell, label=None):
    """A cell `name` in layout `out` made from the words (`label`: the case's own name of it, where
    a control names our cell); (cell, is it a copy of the kit cell)."""
    w = words.lower()
    if "project's own cell" in w or "our own cell" in w:
        own = re.search(r"cf__[a-z0-9]+_\d+", label or name)
        src = ours.cell(own.group(0)) if own else None
        if src is None:
            raise Words(f"{name}: no cell of ours named in it")
        return _flat(db, ours, src, out, own.group(0), db.Trans()), False
    src = kit.cell(kit_cell)
    if src is None:
        raise Words(f"no {kit_cell} in the kit's GDS")
    box = src.bbox()
    cx, cy = box.center().x, box.center().y
    t = db.Trans()
    known = False
    if "renamed" in w:
        known = True
    if "mirrored left-right" in w:
        t = db.Trans(db.Trans.M90, 2 * cx, 0) * t
        known = True
    if "mirrored top-bottom" in w:
        t = db.Trans(db.Trans.M0, 0, 2 * cy) * t
        known = True
    if "turned 180" in w:
        t = db.Trans(db.Trans.R180, 2 * cx, 2 * cy) * t
        known = True
    for n, unit, way in re.findall(r"moved (\d+(?:\.\d+)?) (nm|um) (?:to the )?(right|left|up|down)", w):
        d = round(float(n) * (1000 if unit == "um" else 1))
        t = db.Trans({"right": (d, 0), "left": (-d, 0), "up": (0, d), "down": (0, -d)}[way][0],
                     {"right": (d, 0), "left": (-d, 0), "up": (0, d), "down": (0, -d)}[way][1]) * t
        known = True
    cell = _flat(db, kit, src, out, name, t)
    for sw, sh, layer_words, at in squares(w):
        for layer in layer_words:
            if layer not in LAYER_OF:
                raise Words(f"{name}: layer {layer} (one of {', '.join(LAYER_OF)})")
            for x, y in at:
                x0, y0 = round(float(x) * 1000), round(float(y) * 1000)
                cell.shapes(out.layer(*LAYER_OF[layer])).insert(db.Box(x0, y0, x0 + round(float(sw)), y0 + round(float(sh))))
        known = True
    if not known:
        raise Words(f"{name}: `{words}` says nothing this script makes")
    return cell, True


POINT = r"\(([-\d.]+), ([-\d.]+)\) um"


def squares(w):
    """[(width nm, height nm, [layers], [(x, y) um])] of the squares the words add."""
    out = []
    for sw, sh, layer, x, y in re.findall(r"(\d+(?:\.\d+)?) nm x (\d+(?:\.\d+)?) nm (\w+) square added at " + POINT, w):
        out.append((sw, sh, [layer], [(x, y)]))
    each = r"(\d+(?:\.\d+)?) nm x (\d+(?:\.\d+)?) nm squares? added on each of ([\w ,]+?) at " + POINT + \
        r"(?: and another on each at " + POINT + r")?"
    for sw, sh, layers, x, y, x2, y2 in re.findall(each, w):
        names = [n for n in re.split(r",\s*|\s+and\s+", layers.strip()) if n]
        out.append((sw, sh, names, [(x, y)] + ([(x2, y2)] if x2 else [])))
    return out


def _flat(db, src_layout, src, out, name, t):
    """The four compared layers of `src`, flattened, through t, into a new cell `name` of `out`."""
    cell = out.create_cell(name)
    for ld in kit_xor.LAYERS:
        r = db.Region(src.begin_shapes_rec(src_layout.layer(*ld))).merged().transformed(t)
        cell.shapes(out.layer(*ld)).insert(r)
    return cell


def judge(db, cells, kit_cells, name):
    """Verdict lines: a copy must be called a copy of the kit cell it was made of; a control must
    not be a copy."""
    lines = []
    for cname, cell, out, copy, kit_cell in cells:
        f, kname, oname, (dx, dy), low, lname = kit_xor.closest(db, kit_xor.layers(db, out, cell), kit_cells)
        found = kname is not None and kit_xor.is_copy(f)
        said = (f"XOR {f:.4f} of the union against {kname} ({oname}, moved {dx:+.3f}, {dy:+.3f} um)" if kname else
                f"no kit cell within {5 * kit_xor.COPY_FRACTION:g} (the nearest by area {lname}, {low:.3f})")
        if copy:
            ok = found and kname == kit_cell
            lines.append(f"{'PASS' if ok else 'FAIL'} {name} {cname} {'caught' if ok else 'NOT caught'} as a copy of {kit_cell}: {said}")
        else:
            # a control: c_<gate> in the check's own set, `<cell> control` in a case
            cn = name.replace("d_", "c_", 1) if name.startswith("d_") else name
            lines.append(f"{'PASS' if not found else 'FAIL'} {cn} {cname} {'passes' if not found else 'called a copy'}: {said}")
    return lines


def main():
    import klayout.db as db
    args = sys.argv[1:]
    mode = args[0]
    kit = db.Layout()
    kit.read(os.path.join(kit_xor.kit.root(), "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    kit_cells = [(c.name, kit_xor.layers(db, kit, c)) for c in kit.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
    if mode == "check":
        ours_gds, out_path = args[1:3]
        name = args[args.index("--name") + 1] if "--name" in args else "d_kitxor"
        kit_cell, plan = KIT_CELL, [(n, w, KIT_CELL) for n, w in CHECK + [(c, "the project's own cell") for c in CONTROLS]]
    elif mode == "case":
        folder, ours_gds, out_path = args[1:4]
        name = "case " + os.path.basename(os.path.normpath(folder))
        path = os.path.join(folder, "case.toml")
        if not os.path.isfile(path):
            open(out_path, "w").write(f"FAIL {name} no case at {path}\n")
            return 1
        with open(path, "rb") as f:
            case = tomllib.load(f)
        kit_cell = case.get("kit_cell", "")
        plan = [(c["name"], c["make"], c.get("kit_cell", kit_cell)) for c in case.get("cell", [])]
    else:
        sys.exit(__doc__)
    ours = db.Layout()
    ours.read(ours_gds)
    out = db.Layout()
    out.dbu = kit.dbu
    cells, lines = [], []
    for cname, words, of in plan:
        try:
            cell, copy = make(db, kit, ours, out, re.sub(r"\W+", "_", cname).strip("_"), words, of, cname)
        except Words as e:
            lines.append(f"FAIL {name} {cname} cannot be made: {e}")
            continue
        own = re.search(r"cf__[a-z0-9]+_\d+", cname)
        label = own.group(0) if own else re.sub(r"\W+", "_", cname)
        cells.append((label if copy or mode == "check" else label + " control", cell, out, copy, of))
    if mode == "case":
        # the case's own expectation of each cell must be what the gate is asked to say
        want = {c["name"]: c.get("expect", "") for c in case.get("cell", [])}
        for (cname, words, _), (label, _, _, copy, _) in zip(plan, cells):
            if want[cname].startswith("caught") != copy:
                lines.append(f"FAIL {name} {label} expects `{want[cname]}`, but is made as {'a copy' if copy else 'a cell of ours'}")
    out.write(os.path.splitext(out_path)[0] + ".gds")
    lines += judge(db, cells, kit_cells, name)
    open(out_path, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
