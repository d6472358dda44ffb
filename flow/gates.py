#!/usr/bin/env python3
"""The manifest of the check: every gate `make check` must decide (flow/gates.toml), and the one
function that decides the check from it (`judge`).

A gate is (stage, id, kind). Its id is a fixed prefix of words of its verdict line
`PASS|FAIL <id words> <detail...>` (a colon ending a word of the line is not part of it); kind is `gate`, `damaged` (a damaged copy that must be
caught: an id word starting `d_` or `f_`) or `control` (a legal change that must pass: an id
word starting `c_`, ending `_control` or equal to `control`); the loader refuses a kind its id
does not show. Ids are written as templates expanded over lists, never typed one by one:
  {single} {double}   the built cells of each height (spec/library.toml less the OPEN.md rows
                      `inventory cell ...` of cells not built)
  {corner} {c}        the built corners (the spec's less `inventory corner ...` rows), long and
                      short (tt, ss, ff: each once)
  {spec_cell} {view} {spec_corner} {fault} {figure}   every cell, view, corner, family fault
                      (`<family> <fault>`) and design figure of the spec, built or not
  {gallery}           the PCell gallery cells (tests/cases/gallery.txt expanded)
  {cargo_test}        the Rust tests, as `cargo test -- --list` printed them (<chk>/cargo/tests.txt)
  {kitset_cell}       the kit set's cells: the specs <cell>.cell of tests/cases/kitset, in name order
  {kitset_built}      those OPEN.md does not list as not routing (rows `kitset <cell> routes`)
  {kitset_context}    their DRC contexts: <cell>__tapped each, and `abutment` when one is built
  {limit_fail} {limit_pass}   `<gate> <value>` of every value of spec/limits.toml past (inside) a limit
  {limit_held}                `<gate> <module.NAME>` of every constant of the code a gate holds
and over a stage's own `vars`. A stage's verdicts are the lines of its results files.

`judge` fails: a gate with no verdict, a gate with two, a verdict line no gate of its stage
claims (the longest id that is a prefix of its words claims it), a line neither PASS nor FAIL,
a recipe line of the check that exited non-zero (flow/stage_shell.sh logs each one's status),
and `make -k` itself exiting non-zero. Counts: passed = gates with one PASS verdict.

Usage: gates.py results | corners | count | list [--stage S]   (for the Makefile and the notes)
       gates.py kitset [--open OPEN.md]   (the kit set's cells the manifest expects built, one a line)
"""
import argparse
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)
import open_list  # noqa: E402

MANIFEST = os.path.join(FLOW, "gates.toml")
SPEC = os.path.join(ROOT, "spec", "library.toml")
LIMITS = os.path.join(ROOT, "spec", "limits.toml")
OPEN = os.path.join(ROOT, "OPEN.md")
GALLERY = os.path.join(ROOT, "tests", "cases", "gallery.txt")
KITSET = os.path.join(ROOT, "tests", "cases", "kitset")
KINDS = ("gate", "damaged", "control")
KIND_NAME = {"gate": "gate", "damaged": "damaged copy that must be caught", "control": "control that must pass"}
PLACEHOLDER = re.compile(r"\{(\w+)\}")


class ManifestError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    stage: str
    id: str
    kind: str

    @property
    def words(self):
        return tuple(self.id.split())


def kind_of(gate_id):
    """The kind an id shows by its words."""
    w = gate_id.split()
    if any(x.startswith("c_") or x.endswith("_control") or x == "control" for x in w):
        return "control"
    if any(x.startswith(("d_", "f_")) for x in w):
        return "damaged"
    return "gate"


# ---------------------------------------------------------------- the lists ids expand over
def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise ManifestError(f"{path}: cannot read ({e.strerror})")
    except tomllib.TOMLDecodeError as e:
        raise ManifestError(f"{path}: {e}")


def spec_cells(spec):
    """[(cell, family, height)] of the spec, in its order."""
    out = []
    for fam, f in spec.get("family", {}).items():
        for func, drives in f.get("cells", {}).items():
            out += [(f"cf__{func}_{d}", fam, f["height"]) for d in drives]
    return out


def not_built(open_path):
    """Items OPEN.md lists as not built: {(kind, name)} from its `inventory <kind> <name>` rows."""
    rows = open_list.load(open_path)
    return {tuple(i.split()[1:3]) for i in rows if i.split()[0] == "inventory" and len(i.split()) >= 3}


def kitset_cells(folder=KITSET):
    """The kit set's cells: its spec files <cell>.cell, in name order (the set `crossfinger
    cellset` builds from the folder)."""
    try:
        return sorted(f[: -len(".cell")] for f in os.listdir(folder) if f.endswith(".cell"))
    except OSError as e:
        raise ManifestError(f"{folder}: cannot list ({e.strerror})")


def kitset_unrouted(open_path):
    """Cells OPEN.md lists as not routing: its rows `kitset <cell> routes`."""
    rows = open_list.load(open_path)
    return {i.split()[1] for i in rows if i.split()[0] == "kitset" and i.split()[2:] == ["routes"]}


def kitset_lists(folder, open_path):
    """{kitset_cell, kitset_built, kitset_context} (see the module's notes)."""
    cells = kitset_cells(folder)
    try:
        gone = kitset_unrouted(open_path)
    except open_list.OpenListError as e:
        raise ManifestError(str(e))
    built = [c for c in cells if c not in gone]
    return {"kitset_cell": cells, "kitset_built": built,
            "kitset_context": [f"{c}__tapped" for c in built] + (["abutment"] if built else [])}


def short_corners(corners):
    return list(dict.fromkeys(c.split("_")[0] for c in corners))


def gallery_cells(path):
    """The gallery's cell names: each line `<kind> key=v1,v2 ...` expands over its lists (the
    names `crossfinger gallery` gives; src/gallery.rs)."""
    out = []
    for line in open(path):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        kv = dict(x.split("=", 1) for x in w[1:])
        keys = list(kv)
        for combo in itertools.product(*(kv[k].split(",") for k in keys)):
            v = dict(zip(keys, combo))
            tag = lambda s: repr(float(s)).replace(".", "p").replace("-", "m")  # noqa: E731
            if w[0] == "mos":
                dev = v["device"].replace("sky130_fd_pr__", "")
                out.append(f"{dev}_w{tag(v['w'])}_l{tag(v['l'])}_nf{v['nf']}_{v['variant']}")
            elif w[0] == "tap":
                out.append(f"{v['kind']}_len{tag(v['len'])}")
            elif w[0] == "via":
                out.append(f"via_li1_met2_{v['cols']}x{v['rows']}")
            else:
                raise ManifestError(f"{path}: unknown gallery kind `{w[0]}`")
    return out


def cargo_tests(chk):
    path = os.path.join(chk, "cargo", "tests.txt")
    try:
        lines = open(path).read().splitlines()
    except OSError:
        return None
    return [l[: -len(": test")] for l in lines if l.endswith(": test")]


def value_text(v):
    """A value of spec/limits.toml as its gate ids print it: a number as %g, a planted case (a list)
    its items joined by `/`, a held constant's name as it is."""
    if isinstance(v, (list, tuple)):
        return "/".join(value_text(x) for x in v)
    return f"{v:.12g}" if isinstance(v, (int, float)) else str(v)


def limit_values(path, kind):
    """`<gate> <value>` of every `fail` (or `pass`) value of spec/limits.toml, or of every constant
    it `holds`."""
    return [f"{gate} {value_text(v)}" for gate, g in read_toml(path).get("gate", {}).items() for v in g.get(kind, [])]


def lists(chk, spec_path=SPEC, open_path=OPEN, gallery=GALLERY, kitset=KITSET):
    spec = read_toml(spec_path)
    try:
        gone = not_built(open_path)
    except open_list.OpenListError as e:
        raise ManifestError(str(e))
    cells = spec_cells(spec)
    corners = spec["library"]["corners"]
    built_corners = [c for c in corners if ("corner", c) not in gone]
    built = [(c, fam, h) for c, fam, h in cells if ("cell", c) not in gone]
    faults = []
    for fam, f in spec["family"].items():
        names = list(f.get("faults", []))
        for per in f.get("cell_faults", {}).values():
            names += [x for x in per if x not in names]
        faults += [f"{fam} {x}" for x in names]
    return {
        "single": [c for c, _, h in built if h == "single"],
        "double": [c for c, _, h in built if h == "double"],
        "corner": built_corners,
        "c": short_corners(built_corners),
        "spec_cell": [c for c, _, _ in cells],
        "view": list(spec["library"]["views"]),
        "spec_corner": list(corners),
        "fault": faults,
        "figure": list(spec.get("figures", {})),
        "gallery": gallery_cells(gallery),
        "limit_fail": limit_values(LIMITS, "fail"),
        "limit_pass": limit_values(LIMITS, "pass"),
        "limit_held": limit_values(LIMITS, "holds"),
        "cargo_test": cargo_tests(chk),
        **kitset_lists(kitset, open_path),
    }


def expand(template, values):
    """Every id of a template: the product of the lists of its placeholders."""
    names = list(dict.fromkeys(PLACEHOLDER.findall(template)))
    for n in names:
        if n not in values:
            raise ManifestError(f"`{template}`: no list {{{n}}}")
        if values[n] is None:
            raise ManifestError(f"`{template}`: the list {{{n}}} is missing (its stage wrote none)")
    out = []
    for combo in itertools.product(*(values[n] for n in names)):
        sub = dict(zip(names, combo))
        out.append(PLACEHOLDER.sub(lambda m: sub[m.group(1)], template))
    return out


# ---------------------------------------------------------------- the manifest
@dataclass
class Stage:
    name: str
    results: list
    gates: list
    error: str = ""


def load(chk, manifest=MANIFEST, **kw):
    """{stage: Stage} with every gate expanded. A stage whose ids cannot be expanded keeps the
    reason in `error` (the judge fails it); a malformed manifest raises ManifestError."""
    m = read_toml(manifest)
    values = lists(chk, **kw)
    stages = {}
    seen = {}
    for name, s in m.get("stage", {}).items():
        local = dict(values, **{k: list(v) for k, v in s.get("vars", {}).items()})
        unknown = set(s) - {"results", "vars", *KINDS}
        if unknown:
            raise ManifestError(f"{manifest}: stage {name}: unknown keys {sorted(unknown)}")
        st = Stage(name, [], [])
        try:
            for r in s.get("results", []):
                st.results += expand(r, local)
            for kind in KINDS:
                for t in s.get(kind, []):
                    for gid in expand(t, local):
                        if kind_of(gid) != kind:
                            raise ManifestError(f"{manifest}: stage {name}: `{gid}` is listed as {kind}, "
                                                f"its words make it a {kind_of(gid)} (d_/f_: damaged; c_/_control: control)")
                        if gid in seen:
                            raise ManifestError(f"{manifest}: gate `{gid}` listed twice (stages {seen[gid]} and {name})")
                        seen[gid] = name
                        st.gates.append(Gate(name, gid, kind))
        except ManifestError as e:
            if "is missing" not in str(e):
                raise
            st.error = str(e)
        if not st.results:
            raise ManifestError(f"{manifest}: stage {name} has no results file")
        stages[name] = st
    return stages


# ---------------------------------------------------------------- the verdict
def stage_of(target):
    """The stage of a recipe's target: its path under the last `check/` folder less
    `/results.txt` (`cells`, `liberty/tt_025C_1v80.lib`), or the target itself outside one
    (the build)."""
    if "/check/" not in target:
        return target
    t = target.rsplit("/check/", 1)[1]
    return t[: -len("/results.txt")] if t.endswith("/results.txt") else t


def recipe_failures(stages_log):
    """FAIL lines for recipe lines that exited non-zero (flow/stage_shell.sh's fifth column)."""
    out = []
    if stages_log is None:
        return out
    try:
        lines = open(stages_log).read().splitlines()
    except OSError as e:
        return [f"FAIL check {stages_log}: no log of the recipes' exit status ({e.strerror})"]
    for line in lines:
        w = line.split("\t")
        if len(w) >= 5 and w[4].strip() not in ("", "0"):
            out.append(f"FAIL check stage {stage_of(w[0])}: a recipe line exited {w[4].strip()} (target {w[0]})")
        elif len(w) < 5:
            out.append(f"FAIL check {stages_log}: a line without an exit status: {line[:200]}")
    return out


def claim(gates_by_words, words, longest):
    """The gate whose id is the longest prefix of `words`, or None."""
    for n in range(min(longest, len(words)), 0, -1):
        g = gates_by_words.get(tuple(words[:n]))
        if g:
            return g
    return None


def judge(stages, chk, stages_log=None, make_rc=None):
    """Decide the check. Returns (fail lines, passed gates, failed count, per-stage tallies)."""
    fails, npass = [], 0
    tally = {}
    for st in stages.values():
        t = tally.setdefault(st.name, {k: 0 for k in KINDS} | {"passed": 0, "failed": 0})
        for g in st.gates:
            t[g.kind] += 1
        if st.error:
            fails.append(f"FAIL check stage {st.name}: {st.error}")
            t["failed"] += 1
            continue
        by_words = {g.words: g for g in st.gates}
        longest = max((len(w) for w in by_words), default=0)
        verdicts = {g: [] for g in st.gates}
        for rel in st.results:
            path = os.path.join(chk, rel)
            try:
                lines = open(path).read().splitlines()
            except OSError:
                fails.append(f"FAIL check stage {st.name}: {rel} missing (the stage did not finish)")
                t["failed"] += 1
                continue
            for line in lines:
                if not line.strip():
                    continue
                w = line.split()
                if w[0] not in ("PASS", "FAIL"):
                    fails.append(f"FAIL check stage {st.name}: a line neither PASS nor FAIL in {rel}: {line[:200]}")
                    t["failed"] += 1
                    continue
                g = claim(by_words, [x[:-1] if x.endswith(":") else x for x in w[1:]], longest)
                if g is None:
                    if w[0] == "FAIL":
                        fails.append(line)
                    else:
                        fails.append(f"FAIL check stage {st.name}: verdict not listed in the manifest: {line[:200]}")
                    t["failed"] += 1
                    continue
                verdicts[g].append(line)
        for g, vs in verdicts.items():
            if len(vs) == 1 and vs[0].startswith("PASS"):
                npass += 1
                t["passed"] += 1
                continue
            t["failed"] += 1
            if not vs:
                fails.append(f"FAIL {g.id}: no verdict (a {KIND_NAME[g.kind]} of stage {g.stage} in the manifest)")
            elif len(vs) > 1:
                fails.append(f"FAIL {g.id}: {len(vs)} verdicts for one gate of stage {g.stage}: "
                             + " | ".join(v[:120] for v in vs))
            else:
                fails.append(vs[0])
    for line in recipe_failures(stages_log):
        fails.append(line)
    if make_rc is not None:
        try:
            rc = open(make_rc).read().strip()
        except OSError:
            rc = f"unknown ({make_rc} missing)"
        if rc != "0":
            fails.append(f"FAIL check make -k exited {rc}: a stage stopped")
    nfail = len(fails)
    return fails, npass, nfail, tally


def count_table(stages):
    rows = [f"{'stage':<24} {'gates':>6} {'damaged':>8} {'controls':>9}"]
    tot = {k: 0 for k in KINDS}
    for st in stages.values():
        n = {k: sum(1 for g in st.gates if g.kind == k) for k in KINDS}
        for k in KINDS:
            tot[k] += n[k]
        rows.append(f"{st.name:<24} {n['gate']:>6} {n['damaged']:>8} {n['control']:>9}")
    rows.append(f"{'all':<24} {tot['gate']:>6} {tot['damaged']:>8} {tot['control']:>9}  ({sum(tot.values())} in all)")
    return "\n".join(rows)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["results", "corners", "count", "list", "kitset"])
    ap.add_argument("--chk", default=os.path.join(ROOT, "build", "check"))
    ap.add_argument("--stage")
    ap.add_argument("--open", default=OPEN, help="kitset: the list of what is not there yet")
    a = ap.parse_args(argv)
    try:
        if a.what == "corners":
            print(" ".join(lists(a.chk)["corner"]))
            return 0
        if a.what == "kitset":
            print("".join(c + "\n" for c in kitset_lists(KITSET, a.open)["kitset_built"]), end="")
            return 0
        stages = load(a.chk)
    except ManifestError as e:
        print(f"gates.py: {e}", file=sys.stderr)
        return 2
    if a.what == "results":
        print(" ".join(r for st in stages.values() for r in st.results))
    elif a.what == "count":
        print(count_table(stages))
    else:
        for st in stages.values():
            if a.stage in (None, st.name):
                for g in st.gates:
                    print(f"{st.name}\t{g.kind}\t{g.id}")
                if st.error:
                    print(f"{st.name}\tERROR\t{st.error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
