#!/usr/bin/env python3
"""Liberty of the double-height cells (cf__cmpffe_1, cf__cmbias_1) at one corner, characterised
in ngspice on their Magic-extracted netlists with the bias from the extracted bias cell.

I_IN is the clock pin: the push current pulse (0.4 ns, 50 uA nominal, 0.05 ns edges) is its
rising edge, times taken from 50 % of the pulse's leading edge, as in reports/cmpffe.md.
  - I_IN -> Q (rising_edge): cell_rise/fall and rise/fall_transition over the output load;
  - D and EN_B against I_IN: setup_rising / hold_rising, rise and fall constraints labelled by
    the edge the pin itself makes (rise_constraint: the pin rising, as Liberty and OpenSTA apply
    it), from 50 % of the pin's edge to 50 % of the push's leading edge, each the
    smallest time at which CLK-to-Q stays within 10 % of its nominal (the push-out definition of
    "Low-Power Clock Distribution Using a Current-Pulsed Clocked Flip-Flop", Section IV-B) and Q
    ends right; for EN_B the constrained behaviour is: an EN_B falling (enabling) edge before
    the push lets the push capture D, an EN_B rising edge after it still lets it capture (hold),
    an EN_B rising edge before the push blocks it (setup of the rise) and a falling one after it
    does not capture (hold of the fall);
  - pin capacitance of D, EN_B, I_IN and VBIAS from AC admittance at 100 MHz;
  - leakage: the supply current per state, EN_B (enabled: the comparator's static current;
    standby) and the stored Q, each operating point with the storage cell written to that Q
    first (a .nodeset on its nodes) and checked to hold it;
  - internal energy per push on Q's arcs: the supply's energy less C V^2 / 2 of the load.

Usage: cmpffe_lib.py --netlists DIR --bias-netlist F --ff-netlist F --corner tt_025C_1v80
                     --out LIB --work DIR [--jobs N]
"""
import argparse
import concurrent.futures as cf
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmpffe  # noqa: E402
from cmpffe import EDGE_NS, NOMINAL_UA, header, pulse, pwl, run  # noqa: E402
import jobslots  # noqa: E402 (flow/, on the path through cmpffe)

LOADS_PF = (0.001, 0.01, 0.025)  # the output stage is a 0.42 um inverter: 25 fF is ~1.5 ns at ss
ARC_NS = 6.0     # arc bench length: the push at 1 ns, Q settled by 6 ns at ss and the largest load
T_PUSH = 1.5           # ns, start of the push in the constraint benches
BISECT = 9             # iterations: 3.5 ns / 2^9 = 7 ps resolution
SPAN_NS = (-2.0, 1.5)  # data edge from 2 ns after to 1.5 ns before the push's 50 % point
F_AC = 1e8
# Time steps of the transient benches: the truncation-error test with no slack and a charge floor
# of 1 aC (ngspice's default floor, 10 fC, is more than a small node holds, so only a 2 ps step
# bound kept edges resolved), the same control as the single-height characteriser
# (crossfinger::charz::TABLES); the 10 ps bound then only spans the quiet stretches. Measured
# against 2 ps with the defaults: every bisection ends on the same step, CLK-to-Q and energy
# within 0.014 %, transitions within 0.4 %; at tt against a 0.2 ps run with reltol 1e-4,
# CLK-to-Q within 0.02 % and the fastest transition (53 ps) 0.37 % long, where 2 ps was 0.04 %
# (cells/cmpffe/DESIGN.md, characterisation cost).
STEP = "10p"
CONTROL = [".control", "set num_threads=1", "option trtol=1 chgtol=1e-18"]


def corner_key(name):
    key = name.split("_")[0]
    if key not in cmpffe.funcsim.CORNERS:
        sys.exit(f"corner {name}: not one of {sorted(cmpffe.funcsim.CORNERS)}")
    return key


def q_init(vdd, q):
    """.ic for the storage cell holding Q = q (Q is the inverse of SB)."""
    return f".ic v(xf.SB)={0 if q else vdd} v(xf.S)={vdd if q else 0} v(q)={vdd if q else 0}"


def loaded(corner, netdir, load_pf):
    """The bench header (flip-flop, bias cell, supplies) with `load_pf` on Q."""
    _, _, vdd, h = header(corner, netdir)
    return vdd, [l if not l.startswith("Cq ") else f"Cq q 0 {load_pf}p" for l in h]


def q_arc(corner, netdir, work, edge, load_pf):
    """CLK-to-Q and Q's 20-80 % transition for Q rising (edge 'r', D=1) or falling (D=0)."""
    vdd, h = loaded(corner, netdir, load_pf)
    rise = edge == "r"
    d = h + [f"Vd d 0 {vdd if rise else 0}", "Ven enb 0 0", f"Iin 0 in {pwl(pulse(1.0, NOMINAL_UA))}",
             q_init(vdd, not rise)] + CONTROL + [f"tran {STEP} {ARC_NS}n",
             f"meas tran cq when v(q)={vdd / 2} {'rise' if rise else 'fall'}=1",
             f"meas tran tr trig v(q) val={(0.2 if rise else 0.8) * vdd} {'rise' if rise else 'fall'}=1 "
             f"targ v(q) val={(0.8 if rise else 0.2) * vdd} {'rise' if rise else 'fall'}=1",
             f"meas tran qe integ i(Vff) from=0.5e-9 to={ARC_NS - 0.5}e-9", "meas tran ql integ i(Vff) from=0.1e-9 to=0.9e-9",
             f"let cqd = cq - {1.0 + EDGE_NS / 2}e-9", f"let en = -(qe - ql * {(ARC_NS - 1.0) / 0.8}) * {vdd}",
             "echo RES cq $&cqd", "echo RES tr $&tr", "echo RES en $&en", "quit", ".endc", ".end"]
    r = run(d, work, f"arc{edge}_{load_pf}_{corner}")
    if not all(k in r for k in ("cq", "tr", "en")):
        sys.exit(f"{corner}: Q {'rise' if rise else 'fall'} at {load_pf} pF did not switch (see {work})")
    return r


# (pin, constraint edge, kind): the pin's waveform around the push, the Q it starts from,
# and whether the push must capture (Q changes, within the push-out) or must not (Q stays).
# The constraint edge is the edge the constrained pin itself makes (Liberty and OpenSTA apply
# rise_constraint to the data pin rising), setup and hold alike: D's hold rise_constraint is D
# rising after the push, the push still capturing the 0 D held before it.
CASES = {
    ("D", "rise", "setup"): dict(d=("step", 0, 1, -1), en=0, q0=0, capture=True),
    ("D", "rise", "hold"): dict(d=("step", 0, 1, +1), en=0, q0=1, capture=True),
    ("D", "fall", "setup"): dict(d=("step", 1, 0, -1), en=0, q0=1, capture=True),
    ("D", "fall", "hold"): dict(d=("step", 1, 0, +1), en=0, q0=0, capture=True),
    ("EN_B", "fall", "setup"): dict(d=1, en=("step", 1, 0, -1), q0=0, capture=True),
    ("EN_B", "rise", "hold"): dict(d=1, en=("step", 0, 1, +1), q0=0, capture=True),
    ("EN_B", "rise", "setup"): dict(d=1, en=("step", 0, 1, -1), q0=0, capture=False),
    ("EN_B", "fall", "hold"): dict(d=1, en=("step", 1, 0, +1), q0=0, capture=False),
}


def constraint(corner, netdir, work, case, cq_ref):
    """Bisection on the time between the pin's edge and the push's 50 % point: the smallest
    setup (edge that long before) or hold (edge that long after) that still behaves."""
    pin, edge, kind = case
    spec = CASES[case]
    vdd, h = loaded(corner, netdir, LOADS_PF[0])  # the load of the push-out reference
    t_half = T_PUSH + EDGE_NS / 2
    deck = h + [f"Iin 0 in {pwl(pulse(T_PUSH, NOMINAL_UA))}", q_init(vdd, spec["q0"])]
    srcs = {"D": ("Vd", "d", spec["d"]), "EN_B": ("Ven", "enb", spec["en"])}
    moving = None
    for p, (src, node, w) in srcs.items():
        if isinstance(w, tuple):
            moving = (src, w)
            deck.append(f"{src} {node} 0 PWL(0 {w[1] * vdd} 10 {w[1] * vdd})")
        else:
            deck.append(f"{src} {node} 0 {w * vdd}")
    src, (_, v0, v1, side) = moving
    q_end = spec["q0"] if not spec["capture"] else 1 - spec["q0"]
    qdir = "rise" if spec["q0"] == 0 else "fall"
    # the pin's 50 % point `mid` before (setup) or after (hold) the push's: its edge centred there
    trial = [f"let t0 = {t_half}e-9 {'-' if side < 0 else '+'} mid - {EDGE_NS / 2}e-9", f"let t1 = t0 + {EDGE_NS}e-9",
             f"alter @{src}[pwl] = [ 0 {v0 * vdd} $&t0 {v0 * vdd} $&t1 {v1 * vdd} 10e-9 {v1 * vdd} ]",
             f"tran {STEP} 4.5n", "let cq = 1", f"meas tran cq when v(q)={vdd / 2} {qdir}=1",
             "meas tran qf find v(q) at=4.4e-9", f"let dd = cq - {t_half}e-9",
             *cmpffe.capture_test(vdd, q_end, cq_ref if spec["capture"] else None)]
    deck += CONTROL + cmpffe.bisection(f"{SPAN_NS[0]}e-9", f"{SPAN_NS[1]}e-9", BISECT, trial, "t") + ["quit", ".endc", ".end"]
    r = run(deck, work, f"{pin}_{edge}_{kind}_{corner}")
    if "t" not in r:
        sys.exit(f"{corner}: {pin} {edge} {kind}: the bisection gave no value (see {work})")
    if r.get("t_seen_ok") != 1:
        sys.exit(f"{corner}: {pin} {edge} {kind}: fails across the whole span {SPAN_NS} ns (see {work})")
    if r.get("t_seen_fail") != 1:
        sys.exit(f"{corner}: {pin} {edge} {kind}: passes across the whole span {SPAN_NS} ns (see {work})")
    return r["t"]


def q_nodeset(vdd, q):
    """.nodeset writing the storage cell to Q = q before an operating point: started from
    nothing, the solver may land on the latch's metastable point (SB near VDD / 2, a crowbar
    current through its inverters) instead of a state the cell holds."""
    return f".nodeset v(xf.SB)={0 if q else vdd} v(xf.S)={vdd if q else 0} v(q)={vdd if q else 0}"


def held(corner, what, r, vdd, q):
    """The operating point `r` (RES vq, vsb) holds Q = q, or the run stops."""
    if not cmpffe.state_held(q, r.get("vq", float("nan")), r.get("vsb", float("nan")), vdd):
        sys.exit(f"{corner}: {what}: the operating point does not hold Q={q} "
                 f"(Q {r.get('vq')} V, SB {r.get('vsb')} V at VDD {vdd} V)")


def statics(corner, netdir, work):
    """Supply current per state (EN_B, Q) and pin capacitances from AC admittance, each
    operating point with the storage cell written first (q_nodeset) and checked to hold it."""
    _, _, vdd, h = header(corner, netdir)
    w = 2 * 3.141592653589793 * F_AC
    state = ["echo RES vq $&v(q)", "echo RES vsb $&v(xf.SB)"]
    out = {}
    # capacitances at Q = 0, the bench's pins at 0 V (enabled)
    for pin, src in (("D", "Vd"), ("EN_B", "Ven"), ("VBIAS", None), ("I_IN", None)):
        d = [l for l in h if not (pin == "VBIAS" and l.startswith("Xb "))]
        srcs = {"Vd": f"Vd d 0 DC 0 AC {1 if src == 'Vd' else 0}", "Ven": f"Ven enb 0 DC 0 AC {1 if src == 'Ven' else 0}"}
        d += list(srcs.values())
        if pin == "VBIAS":
            # the bias node held at the bias cell's own operating voltage, AC on top
            d += ["Xb vb0 0 0 vddb vddb cf__cmbias_1", "Eb vbx 0 vb0 0 1", "Vb vb vbx DC 0 AC 1"]
            probe = "i(Vb)"
        elif pin == "I_IN":
            d += ["Iin 0 in DC 0 AC 1"]
            probe = None
        else:
            probe = f"i({src})"
        if pin != "I_IN":
            d += ["Iin 0 in DC 0"]
        d += [q_nodeset(vdd, 0), ".control", "set num_threads=1", "op", *state, f"ac lin 1 {F_AC} {F_AC}"]
        if probe:
            d += [f"let c = abs(imag({probe})) / {w}"]
        else:
            d += [f"let c = abs(imag(1 / v(in))) / {w}"]
        d += ["echo RES c $&c", "quit", ".endc", ".end"]
        r = run(d, work, f"cap_{pin}_{corner}")
        if "c" not in r:
            sys.exit(f"{corner}: no capacitance for {pin} (see {work})")
        held(corner, f"capacitance of {pin}", r, vdd, 0)
        out["c_" + pin] = r["c"]
    # supply current enabled (EN_B = 0: the comparator's static current) and in standby
    # (EN_B = 1), Q = 0 and Q = 1, D at 0 V and no push
    for en in (0, 1):
        for q in (0, 1):
            d = h + ["Vd d 0 0", f"Ven enb 0 {en * vdd}", "Iin 0 in DC 0", q_nodeset(vdd, q), ".control",
                     "set num_threads=1", "op", *state, "echo RES i $&i(Vff)", "echo RES ib $&i(Vbias)",
                     "quit", ".endc", ".end"]
            r = run(d, work, f"supply_en{en}_q{q}_{corner}")
            if "i" not in r or "ib" not in r:
                sys.exit(f"{corner}: no supply current at EN_B={en} Q={q} (see {work})")
            held(corner, f"supply current at EN_B={en}", r, vdd, q)
            out[f"i_en{en}_q{q}"] = r["i"]
            out["ib"] = r["ib"]
    return out, vdd


def fmt(v):
    return f"{v:.6g}"


def write_lib(path, corner_name, vdd, temp, st, arcs, cons):
    loads = ", ".join(fmt(x) for x in LOADS_PF)
    row = lambda vals: '"' + ", ".join(fmt(v) for v in vals) + '"'
    L = [f"/* crossfinger_sky130 double-height cells at {corner_name}: characterised in ngspice on their",
         "   Magic-extracted netlists by flow/spice/cmpffe_lib.py; I_IN is the clock (a push current pulse). */",
         f"library (crossfinger_sky130_double__{corner_name}) {{",
         "  delay_model : table_lookup;", "  time_unit : 1ns;", "  voltage_unit : 1V;", "  current_unit : 1mA;",
         "  capacitive_load_unit (1.0, pf);", "  leakage_power_unit : 1nW;", "  pulling_resistance_unit : 1kohm;",
         f"  nom_process : 1.0;", f"  nom_temperature : {fmt(temp)};", f"  nom_voltage : {fmt(vdd)};",
         f"  default_operating_conditions : {corner_name};",
         f"  operating_conditions ({corner_name}) {{ process : 1.0; temperature : {fmt(temp)}; voltage : {fmt(vdd)}; tree_type : balanced_tree; }}",
         f"  voltage_map (VPWR, {fmt(vdd)});", "  voltage_map (VGND, 0.0);",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_upper_threshold_pct_rise : 80.0;",
         "  slew_lower_threshold_pct_fall : 20.0;", "  slew_upper_threshold_pct_fall : 80.0;",
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_derate_from_library : 1.0;", "  default_max_transition : 1.5;",
         "  lu_table_template (cf_load3) {", "    variable_1 : total_output_net_capacitance;",
         f'    index_1 ("{loads}");', "  }",
         "  power_lut_template (cf_pload3) {", "    variable_1 : total_output_net_capacitance;",
         f'    index_1 ("{loads}");', "  }"]
    area = st["area"]
    # leakage per state (nW): EN_B (0 enabled, 1 standby) and the stored Q
    leak = {f"{'' if en else '!'}EN_B & {'' if q else '!'}Q": -st[f"i_en{en}_q{q}"] * vdd * 1e9 for en in (0, 1) for q in (0, 1)}
    L += ["  cell (cf__cmpffe_1) {", f"    area : {fmt(area['cf__cmpffe_1'])};",
          '    ff (IQ, IQN) { clocked_on : "I_IN"; next_state : "(D & !EN_B) | (IQ & EN_B)"; }',
          # the largest of the four states: the enabled comparator's static current
          f"    cell_leakage_power : {fmt(max(leak.values()))};"]
    L += [f'    leakage_power () {{ when : "{when}"; value : {fmt(leak[when])}; related_pg_pin : VPWR; }}' for when in leak]
    L += [
          "    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }",
          "    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }",
          f"    pin (I_IN) {{ direction : input; clock : true; capacitance : {fmt(st['c_I_IN'] * 1e12)}; related_ground_pin : VGND; related_power_pin : VPWR; }}",
          f"    pin (VBIAS) {{ direction : input; capacitance : {fmt(st['c_VBIAS'] * 1e12)}; related_ground_pin : VGND; related_power_pin : VPWR; }}"]
    for pin in ("D", "EN_B"):
        L += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {fmt(st['c_' + pin] * 1e12)};",
              "      related_ground_pin : VGND;", "      related_power_pin : VPWR;"]
        for kind in ("setup", "hold"):
            L += ["      timing () {", '        related_pin : "I_IN";', f"        timing_type : {kind}_rising;"]
            for edge in ("rise", "fall"):
                L.append(f'        {edge}_constraint (scalar) {{ values ("{fmt(cons[(pin, edge, kind)] * 1e9)}"); }}')
            L.append("      }")
        L.append("    }")
    # internal energy: the supply's energy per event less the load's share (C V^2 / 2 per
    # transition), which STA adds itself as switching power
    en_r = [arcs[("r", c)]["en"] * 1e12 - c * vdd * vdd / 2 for c in LOADS_PF]
    en_f = [arcs[("f", c)]["en"] * 1e12 - c * vdd * vdd / 2 for c in LOADS_PF]
    L += ["    pin (Q) {", "      direction : output;", '      function : "IQ";', f"      max_capacitance : {fmt(LOADS_PF[-1])};",
          "      related_ground_pin : VGND;", "      related_power_pin : VPWR;",
          "      timing () {", '        related_pin : "I_IN";', "        timing_type : rising_edge;",
          f"        cell_rise (cf_load3) {{ values ({row(arcs[('r', c)]['cq'] * 1e9 for c in LOADS_PF)}); }}",
          f"        rise_transition (cf_load3) {{ values ({row(arcs[('r', c)]['tr'] * 1e9 for c in LOADS_PF)}); }}",
          f"        cell_fall (cf_load3) {{ values ({row(arcs[('f', c)]['cq'] * 1e9 for c in LOADS_PF)}); }}",
          f"        fall_transition (cf_load3) {{ values ({row(arcs[('f', c)]['tr'] * 1e9 for c in LOADS_PF)}); }}",
          "      }",
          "      internal_power () {", '        related_pin : "I_IN";', "        related_pg_pin : VPWR;",
          f"        rise_power (cf_pload3) {{ values ({row(en_r)}); }}",
          f"        fall_power (cf_pload3) {{ values ({row(en_f)}); }}", "      }",
          "    }", "  }"]
    L += ["  cell (cf__cmbias_1) {", f"    area : {fmt(area['cf__cmbias_1'])};", "    dont_touch : true;", "    dont_use : true;",
          f"    cell_leakage_power : {fmt(-st['ib'] * vdd * 1e9)};",
          "    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }",
          "    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }",
          "    pin (VBIAS) { direction : output; related_ground_pin : VGND; related_power_pin : VPWR; }",
          "  }", "}"]
    tmp = path + ".part"
    open(tmp, "w").write("\n".join(L) + "\n")
    os.replace(tmp, path)


def areas(lef):
    """Cell areas from the double-height LEF's SIZE lines."""
    out, cur = {}, None
    for line in open(lef):
        w = line.split()
        if w[:1] == ["MACRO"]:
            cur = w[1]
        elif w[:1] == ["SIZE"] and cur:
            out[cur] = round(float(w[1]) * float(w[3]), 4)
    for c in ("cf__cmpffe_1", "cf__cmbias_1"):
        if c not in out:
            sys.exit(f"{lef}: no SIZE for {c}")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlists", required=True, help="the circuit schematics (port order)")
    ap.add_argument("--bias-netlist", required=True)
    ap.add_argument("--ff-netlist", required=True)
    ap.add_argument("--lef", required=True, help="the double-height LEF (cell areas)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--jobs", type=int, default=None, help="workers without make's jobserver (default: JOBS, else the cores)")
    a = ap.parse_args()
    corner = corner_key(a.corner)
    _, temp, _ = cmpffe.funcsim.CORNERS[corner]
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    nets = cmpffe.with_bias(a.netlists, a.bias_netlist, os.path.join(work, "nets"), a.ff_netlist)
    # Threads up to JOBS; every ngspice run takes a job slot shared with make (cmpffe.run), so
    # make -jN bounds them with everything else, each run in its own folder under work.
    jobslots.configure(a.jobs)
    with cf.ThreadPoolExecutor(max_workers=jobslots.workers(1 + 2 * len(LOADS_PF) + len(CASES))) as ex:
        fut_st = ex.submit(statics, corner, nets, work)
        fut_arcs = {(e, c): ex.submit(q_arc, corner, nets, work, e, c) for e in ("r", "f") for c in LOADS_PF}
        arcs = {k: f.result() for k, f in fut_arcs.items()}
        # the push-out reference: CLK-to-Q at the smallest load, for Q rising / falling
        ref = {0: arcs[("r", LOADS_PF[0])]["cq"], 1: arcs[("f", LOADS_PF[0])]["cq"]}
        fut_c = {k: ex.submit(constraint, corner, nets, work, k, ref[CASES[k]["q0"]]) for k in CASES}
        cons = {k: f.result() for k, f in fut_c.items()}
        st, vdd = fut_st.result()
    st["area"] = areas(a.lef)
    print(f"{a.corner}: " + ", ".join(f"{p} {e} {k} {v * 1e12:.0f} ps" for (p, e, k), v in cons.items())
          + f" (bisections of {BISECT} steps over {SPAN_NS[1] - SPAN_NS[0]} ns)", file=sys.stderr)
    write_lib(a.out, a.corner, vdd, temp, st, arcs, cons)


if __name__ == "__main__":
    main()
