#!/usr/bin/env python3
"""The double-height Liberty's I_IN->Q tables, D hold constraints, leakage and internal energy
against the flip-flop bench.

The Liberty tables hold CLK-to-Q at 1, 10 and 25 fF; the bench (flow/spice/cmpffe.py, stage
cmpffe) measures it at 5 fF in its own decks. The table interpolated at 5 fF must be within
TOL of the bench, rise and fall: a wrong or shifted table fails.

D's hold: the Liberty's hold_rising rise_constraint must be the bench's hold of D rising and
its fall_constraint the hold of D falling (Liberty and OpenSTA apply rise_constraint to the data
pin's own rising edge), each within HOLD_TOL of the bench: a table with the two edges swapped fails.

Leakage: every leakage_power state of cf__cmpffe_1 (EN_B and the stored Q) against the bench's
static current in that state times VDD, its cell_leakage_power against the largest, and
cf__cmbias_1's against the bias cell's current; internal energy: Q's I_IN rise_power and
fall_power at 5 fF plus C V^2 / 2 against the bench's energy per push with Q rising and falling;
each within POWER_TOL. Held to it: all of them scaled just past POWER_TOL must each fail, just
inside must all pass (d_/c_<name>_power <corner> up|down).

Usage: dlib_check.py LIB BENCH_RESULTS CORNER OUT [--name N]
       dlib_check.py swap-hold LIB OUT      (damaged copy: D's hold rise and fall values swapped)
       dlib_check.py reorder-hold LIB OUT   (control: D's timing groups and constraint lines in
                                             the other order, the same Liberty)
BENCH_RESULTS holds the extracted bench's lines `PASS cmpffe_ext <corner> clk2q CLK-to-Q rise R
ps, fall F ps` and `... cmpffe_ext <corner> hold H ps at D rising|falling (D falling|rising H2
ps)...` (the schematic bench's `cmpffe_sch` lines are not the layout's numbers).
"""
import re
import sys

TOL = 0.10
AT_PF = 0.005
BENCH = "cmpffe_ext"
# D's hold, Liberty against the bench, as a fraction of the bench's value. Both bisect on the
# same extracted netlist with the same push and the same push-out definition; they differ in the
# bisection step (flow/spice/cmpffe_lib.py BISECT: 6.8 ps; the bench 1.7 ps) and in the load on Q
# and so the CLK-to-Q the push-out is taken against (Liberty 1 fF, bench 5 fF), a difference that
# grows with the corner's CLK-to-Q. Measured on the extracted cell (cmpffe_lib.py at each corner,
# cmpffe.py --checks bias,standby,clk2q,setup_hold): Liberty against bench, D rising / falling,
# tt 803/728 ps against 810/724, ss 1220/1083 against 1240/1076, ff 604/557 against 604/552
# (at most 20 ps, 1.6 %); the two edges swapped differ by 47 ps (7.8 %) at ff and more elsewhere.
HOLD_TOL = 0.04


def within(table, bench, tol):
    """A Liberty value within `tol` (a fraction) of the bench's (spec/limits.toml: dliberty_delay
    with TOL, dliberty_hold with HOLD_TOL, dliberty_power with POWER_TOL)."""
    return abs(table - bench) <= tol * abs(bench)


def table(text, cell, kind):
    body = text[text.index(f"cell ({cell})"):]
    m = re.search(kind + r"\s*\((\w+)\)\s*\{\s*values\s*\(\"([^\"]+)\"\)", body)
    t = re.search(r"lu_table_template\s*\(" + m.group(1) + r"\)\s*\{[^}]*index_1\s*\(\"([^\"]+)\"\)", text)
    xs = [float(v) for v in t.group(1).split(",")]
    ys = [float(v) for v in m.group(2).split(",")]
    return xs, ys


def interp(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    sys.exit(f"{x} outside the table index {xs}")


def group(text, head, start=0):
    """(start, end) of the group `head { ... }` (end past its closing brace) from `start`, or None."""
    m = re.compile(re.escape(head).replace(r"\ ", r"\s*") + r"\s*\{").search(text, start)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return m.start(), i + 1
        i += 1
    return None


def d_timings(text, pin_name="D"):
    """The timing groups of the flip-flop's pin (D unless named) as [(start, end, timing_type)]."""
    cell = group(text, "cell (cf__cmpffe_1)")
    pin = cell and group(text, f"pin ({pin_name})", cell[0])
    if not pin or pin[1] > cell[1]:
        return []
    out, at = [], pin[0]
    while True:
        t = group(text, "timing ()", at)
        if not t or t[1] > pin[1]:
            return out
        m = re.search(r"timing_type\s*:\s*(\w+)", text[t[0]:t[1]])
        out.append((t[0], t[1], m.group(1) if m else ""))
        at = t[1]


def hold_values(text):
    """{'rise': ns, 'fall': ns} of D's hold_rising group (missing edges left out)."""
    out = {}
    for a, b, kind in d_timings(text):
        if kind == "hold_rising":
            for edge in ("rise", "fall"):
                m = re.search(edge + r"_constraint\s*\(\w+\)\s*\{\s*values\s*\(\"\s*([-+0-9.eE]+)\s*\"\)", text[a:b])
                if m:
                    out[edge] = float(m.group(1))
    return out


def hold_lines(text, bench, corner, key, name):
    m = re.search(rf"^\S+ {BENCH} {key} hold (-?\d+) ps at D (rising|falling) \(D (rising|falling) (-?\d+) ps\)",
                  bench, re.M)
    if not m:
        return [f"FAIL {name} cf__cmpffe_1 {corner} hold no D hold line for {key} in the bench results"]
    edge_of = {"rising": "rise", "falling": "fall"}
    ref = {edge_of[m.group(2)]: float(m.group(1)), edge_of[m.group(3)]: float(m.group(4))}
    lib = hold_values(text)
    lines = []
    for edge in ("rise", "fall"):
        if edge not in lib:
            lines.append(f"FAIL {name} cf__cmpffe_1 {corner} hold {edge}_constraint: none in D's hold_rising group")
            continue
        got = lib[edge] * 1000
        ok = within(got, ref[edge], HOLD_TOL)
        lines.append(f"{'PASS' if ok else 'FAIL'} {name} cf__cmpffe_1 {corner} hold {edge}_constraint of D: "
                     f"table {got:.0f} ps, bench D {'rising' if edge == 'rise' else 'falling'} {ref[edge]:.0f} ps (tolerance {HOLD_TOL:.0%}, {HOLD_TOL * abs(ref[edge]):.0f} ps)")
    return lines


# Leakage and internal energy, Liberty against the bench, as a fraction of the bench's value:
# both are operating points and supply integrals of the same extracted netlist (the bench's own
# decks: flow/spice/cmpffe.py), so 5 % holds a factor of 2 and an entry of the other state.
POWER_TOL = 0.05
VDD = {"tt": 1.8, "ss": 1.6, "ff": 1.95}


def bench_power(results, key):
    """The bench's leakage (nW) per Liberty state of each cell and its energy per push (fJ) per Q
    edge: ({(cell, when): nW}, {'rise_power': fJ, 'fall_power': fJ}); missing lines left out."""
    vdd, leak, energy = VDD[key], {}, {}
    m = re.search(rf"^\S+ {BENCH} {key} standby .*?Q = 1: standby (\S+) nA, active (\S+) uA; Q = 0: standby (\S+) nA, "
                  rf"active (\S+) uA", results, re.M)
    if m:
        s1, a1, s0, a0 = (float(x) for x in m.groups())
        for when, amps in (("!EN_B & Q", a1 * 1e-6), ("!EN_B & !Q", a0 * 1e-6), ("EN_B & Q", s1 * 1e-9), ("EN_B & !Q", s0 * 1e-9)):
            leak[("cf__cmpffe_1", when)] = amps * vdd * 1e9
    m = re.search(rf"^\S+ {BENCH} {key} ibias bias current (\S+) uA", results, re.M)
    if m:
        leak[("cf__cmbias_1", None)] = float(m.group(1)) * 1e-6 * vdd * 1e9
    m = re.search(rf"^\S+ {BENCH} {key} clk2q .*energy per push, Q rising (\S+) fJ, Q falling (\S+) fJ", results, re.M)
    if m:
        energy = {"rise_power": float(m.group(1)), "fall_power": float(m.group(2))}
    return leak, energy


def lib_leakage(text, cell):
    """{when or None (cell_leakage_power): nW} of a cell of the Liberty."""
    g = group(text, f"cell ({cell})")
    if not g:
        return {}
    body = text[g[0]:g[1]]
    out = {w: float(v) for w, v in re.findall(r'leakage_power\s*\(\s*\)\s*\{\s*when\s*:\s*"([^"]+)"\s*;\s*value\s*:\s*([-+0-9.eE]+)', body)}
    m = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", body)
    if m:
        out[None] = float(m.group(1))
    return out


def lib_energy(text, kind):
    """The flip-flop's internal energy (fJ) of Q's I_IN arc at 5 fF, plus C V^2 / 2 of those 5 fF
    added back by the caller (the Liberty holds the supply's energy less it)."""
    body = text[text.index("cell (cf__cmpffe_1)"):]
    m = re.search(kind + r"\s*\((\w+)\)\s*\{\s*values\s*\(\"([^\"]+)\"\)", body)
    t = re.search(r"power_lut_template\s*\(" + m.group(1) + r"\)\s*\{[^}]*index_1\s*\(\"([^\"]+)\"\)", text)
    xs = [float(v) for v in t.group(1).split(",")]
    return interp(xs, [float(v) for v in m.group(2).split(",")], AT_PF) * 1000


def power_lines(text, results, corner, key, name, plant=None, only=None):
    """Every leakage state of both cells and the flip-flop's rise/fall internal energy against the
    bench within POWER_TOL; `plant`: each Liberty value replaced by the bench's times this factor
    (a planted copy), or with `only` (a cell and a label of its line, e.g. `cf__cmpffe_1
    EN_B=1,Q=1` or `cf__cmpffe_1 rise_power`) that entry alone."""
    mine = lambda cell, label: plant and (only is None or only == f"{cell} {label}")
    leak, energy = bench_power(results, key)
    lines = []
    for cell in ("cf__cmpffe_1", "cf__cmbias_1"):
        lib = lib_leakage(text, cell)
        want = {w: v for (c, w), v in leak.items() if c == cell}
        if cell == "cf__cmpffe_1" and want:
            want[None] = max(want.values())   # cell_leakage_power: the largest state, as written
        if not want:
            lines.append(f"FAIL {name} {cell} {corner} leakage: no static current of this cell in the bench results")
            continue
        for when in sorted(set(lib) | set(want), key=lambda w: (w is not None, w or "")):
            # `!EN_B & Q` -> EN_B=0,Q=1
            label = ",".join(f"{x.lstrip('!')}={0 if x.startswith('!') else 1}" for x in when.split(" & ")) if when \
                else "cell_leakage_power"
            if when not in lib or when not in want:
                lines.append(f"FAIL {name} {cell} {corner} leakage {label}: "
                             + ("not in the Liberty" if when not in lib else "no bench value for this state"))
                continue
            ref = want[when]
            got = ref * plant if mine(cell, label) else lib[when]
            ok = within(got, ref, POWER_TOL)
            lines.append(f"{'PASS' if ok else 'FAIL'} {name} {cell} {corner} leakage {label}: "
                         f"Liberty {got:.6g} nW, bench {ref:.6g} nW (ratio {got / ref:.3f}, tolerance {POWER_TOL:.0%})")
    half = AT_PF * 1e-12 * VDD[key] ** 2 / 2 * 1e15
    for kind in ("rise_power", "fall_power"):
        if kind not in energy:
            lines.append(f"FAIL {name} cf__cmpffe_1 {corner} {kind}: no energy per push in the bench results")
            continue
        try:
            got = lib_energy(text, kind) + half
        except (ValueError, AttributeError):
            lines.append(f"FAIL {name} cf__cmpffe_1 {corner} {kind}: no table")
            continue
        ref = energy[kind]
        got = ref * plant if mine("cf__cmpffe_1", kind) else got
        ok = within(got, ref, POWER_TOL)
        lines.append(f"{'PASS' if ok else 'FAIL'} {name} cf__cmpffe_1 {corner} {kind} of I_IN->Q at 5 fF plus C V^2 / 2: "
                     f"Liberty {got:.2f} fJ, bench {ref:.2f} fJ per push (ratio {got / ref:.3f}, tolerance {POWER_TOL:.0%})")
    return lines


def swap_hold(text):
    """D's hold_rising rise_constraint and fall_constraint values exchanged."""
    for a, b, kind in d_timings(text):
        if kind == "hold_rising":
            g = text[a:b]
            v = {e: re.search(e + r"_constraint\s*\(\w+\)\s*\{\s*values\s*\(\"([^\"]+)\"\)", g) for e in ("rise", "fall")}
            if not all(v.values()):
                sys.exit("swap-hold: D's hold_rising group lacks a constraint")
            spans = sorted(((v[e].start(1), v[e].end(1), v["fall" if e == "rise" else "rise"].group(1)) for e in v), reverse=True)
            for s, e, new in spans:
                g = g[:s] + new + g[e:]
            return text[:a] + g + text[b:]
    sys.exit("swap-hold: no hold_rising group on D")


def reorder_hold(text):
    """D's timing groups in reverse order, each with its rise/fall constraint lines exchanged
    in place (values kept with their labels): the same Liberty."""
    ts = d_timings(text)
    if len(ts) < 2:
        sys.exit("reorder-hold: fewer than two timing groups on D")
    def flip(g):
        lines = g.split("\n")
        r = [i for i, l in enumerate(lines) if "rise_constraint" in l]
        f = [i for i, l in enumerate(lines) if "fall_constraint" in l]
        if len(r) == 1 and len(f) == 1:
            lines[r[0]], lines[f[0]] = lines[f[0]], lines[r[0]]
        return "\n".join(lines)
    groups = [flip(text[a:b]) for a, b, _ in ts]
    seps = [text[ts[i][1]:ts[i + 1][0]] for i in range(len(ts) - 1)]
    body = groups[-1]
    for sep, g in zip(seps, reversed(groups[:-1])):
        body += sep + g
    return text[:ts[0][0]] + body + text[ts[-1][1]:]


def main():
    if sys.argv[1:2] in (["swap-hold"], ["reorder-hold"]):
        src, dst = sys.argv[2:4]
        text = open(src).read()
        new = (swap_hold if sys.argv[1] == "swap-hold" else reorder_hold)(text)
        if new == text:
            sys.exit(f"{sys.argv[1]}: {src} unchanged")
        open(dst, "w").write(new)
        return
    lib, bench, corner, out = sys.argv[1:5]
    name = sys.argv[6] if len(sys.argv) > 6 and sys.argv[5] == "--name" else "dliberty"
    text = open(lib).read()
    key = corner.split("_")[0]
    results = open(bench).read()
    m = re.search(rf"^\S+ {BENCH} {key} clk2q CLK-to-Q rise (\d+) ps, fall (\d+) ps", results, re.M)
    lines = []
    if not m:
        lines.append(f"FAIL {name} {corner} no CLK-to-Q line for {key} in {bench}")
    else:
        for kind, ps in (("cell_rise", m.group(1)), ("cell_fall", m.group(2))):
            try:
                xs, ys = table(text, "cf__cmpffe_1", kind)
                got = interp(xs, ys, AT_PF) * 1000
            except (ValueError, AttributeError):
                lines.append(f"FAIL {name} cf__cmpffe_1 {corner} no {kind} table")
                continue
            ok = within(got, float(ps), TOL)
            lines.append(f"{'PASS' if ok else 'FAIL'} {name} cf__cmpffe_1 {corner} {kind} I_IN->Q at 5 fF: "
                         f"table {got:.0f} ps, bench {ps} ps (tolerance {TOL:.0%})")
    lines += hold_lines(text, results, corner, key, name)
    lines += power_lines(text, results, corner, key, name)
    # held to POWER_TOL: every leakage and energy entry set just past it from the bench's value
    # (each must fail) and just inside it (none may), both ways
    for tag, k in (("d", 1.001), ("c", 0.999)):
        for side, sign in (("up", 1), ("down", -1)):
            got = power_lines(text, results, corner, key, "x", 1 + sign * POWER_TOL * k)
            bad = [ln for ln in got if ln.startswith("FAIL ")]
            ok = len(bad) == len(got) if tag == "d" else not bad
            lines.append(f"{'PASS' if ok else 'FAIL'} {tag}_{name}_power {corner} {side} every leakage and energy entry at "
                         f"the bench's x{1 + sign * POWER_TOL * k:.5f}: {len(bad)} of {len(got)} fail"
                         + (" (each must)" if tag == "d" else " (none may)"))
    # one entry alone just past POWER_TOL, each way, the rest as the Liberty has them: exactly that
    # entry's line must fail, naming it (a single leakage state, and the rise energy)
    for entry in ("cf__cmpffe_1 EN_B=1,Q=1", "cf__cmpffe_1 rise_power"):
        for side, sign in (("up", 1), ("down", -1)):
            got = power_lines(text, results, corner, key, "x", 1 + sign * POWER_TOL * 1.001, entry)
            bad = [ln for ln in got if ln.startswith("FAIL ")]
            cell, label = entry.split()
            ok = len(bad) == 1 and f" {cell} {corner} " in bad[0] and (f" {label}:" in bad[0] or f" {label} " in bad[0])
            lines.append(f"{'PASS' if ok else 'FAIL'} d_{name}_power_one {corner} {label} {side} that entry alone at the bench's x"
                         f"{1 + sign * POWER_TOL * 1.001:.5f}: {len(bad)} of {len(got)} fail"
                         + (f" ({bad[0].split(' ', 2)[2][:90]})" if bad else "") + (" (that one must, alone)"))
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
