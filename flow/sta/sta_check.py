#!/usr/bin/env python3
"""OpenSTA reads a Liberty file with no warning and times one path through every cell.

Writes a netlist with one instance of each cell (inputs from ports, output to a port), runs
`sta` with the Liberty, and for every cell reports the path from its first input to its output.
A cell with no arc to time (no input or no output: the CMPFFE's bias cell) gets no timing line:
what is checked for it is that STA links it with the pins, directions and area the Liberty
declares (a line that says it is not a timing check).
Usage: sta_check.py LIB CORNER_NAME WORK OUT [--name N]
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
import liberty  # noqa: E402

SETUP_TOL_NS = 0.006   # STA's setup check against the table (spec/limits.toml, [gate.sta_setup])
AREA_TOL_UM2 = 1e-3    # the area STA links against the Liberty's ([gate.sta_area])


def setup_moved(moved_ns, table_ns):
    """STA moved the required time by -setup of the table (its printed 3 decimals and more)."""
    return abs(moved_ns + table_ns) <= SETUP_TOL_NS


def area_matches(sta_um2, lib_um2):
    return abs(sta_um2 - lib_um2) <= AREA_TOL_UM2


def arrived(arrival_ns):
    """A timed path: data arrives after its launch."""
    return arrival_ns > 0


def main():
    lib, corner, work, out = sys.argv[1:5]
    name = sys.argv[6] if len(sys.argv) > 6 and sys.argv[5] == "--name" else "sta"
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    text = open(lib).read()
    cells = []
    for m in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text):
        cells.append(m.group(1))
    pins = {}
    clocks = {}  # sequential cells: their clock pin
    constrained = {}  # their pins with a setup table
    setup_edge = {}  # the first such pin's scalar setup: {"^": rise, "v": fall}
    for c in cells:
        m = re.search(r"\bcell\s*\(\s*\"?" + c + r"\"?\s*\)", text)
        i, j = liberty.block_span(text, m.start())
        body = text[i:j]
        ins, outs = [], []
        if re.search(r"\bclock\s*:\s*true", body):
            clocks[c] = re.search(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^}]*clock\s*:\s*true", body).group(1)
        for pm in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            seg = body[pm.end(): pm.end() + 400]
            d = re.search(r"direction\s*:\s*\"?(\w+)", seg)
            (ins if d and d.group(1) == "input" else outs).append(pm.group(1))
            su = re.match(r"[^}]*\{[^}]*setup_rising;\s*rise_constraint\s*\(\w+\)\s*\{\s*values\s*\(\"([-\d.e]+)\"\);"
                          r"\s*\}\s*fall_constraint\s*\(\w+\)\s*\{\s*values\s*\(\"([-\d.e]+)", seg, re.S)
            if su:
                constrained.setdefault(c, []).append(pm.group(1))
                setup_edge.setdefault(c, {"^": float(su.group(1)), "v": float(su.group(2))})
        pins[c] = (ins, outs)
    v = ["module top (" + ", ".join(f"{c}_{p}" for c in cells for p in pins[c][0] + pins[c][1]) + ");"]
    for c in cells:
        ins, outs = pins[c]
        v += [f"  input {c}_{p};" for p in ins] + [f"  output {c}_{p};" for p in outs]
        v.append(f"  {c} u_{c} (" + ", ".join(f".{p}({c}_{p})" for p in ins + outs) + ");")
    v.append("endmodule")
    vfile = os.path.join(work, "top.v")
    open(vfile, "w").write("\n".join(v) + "\n")
    tcl = [f"read_liberty {os.path.abspath(lib)}", f"read_verilog {vfile}", "link_design top",
           "set_input_transition 0.05 [all_inputs]", "set_load 0.005 [all_outputs]"]
    # a cell with no input (the CMPFFE's bias cell) or no output has no arc to time: STA lists
    # the pins and area it read for it instead
    timed = [c for c in cells if pins[c][0] and pins[c][1]]
    for c in cells:
        if c not in timed:
            tcl += [f'puts "LINKED {c} [llength [get_cells u_{c}]] [get_property [get_lib_cells */{c}] area]"',
                    f'foreach p [get_lib_pins */{c}/*] {{ puts "LIBPIN {c} [get_property $p name] [get_property $p direction]" }}']
    for c in timed:
        ins, outs = pins[c]
        if c in clocks:
            # a register: its clock-to-output arc from a clock on the clock pin, and a setup check
            # on its first data input (the Liberty's setup table must appear in it)
            ck = clocks[c]
            con = constrained.get(c, [])
            data = [p for p in ins if p != ck and p in con] + [p for p in ins if p != ck and p not in con]
            ins = [ck] + data
            pins[c] = (ins, outs)
            tcl += [f"create_clock -name clk_{c} -period 10 [get_ports {c}_{ck}]",
                    f"set_input_delay 0 -clock clk_{c} [get_ports {{{' '.join(c + '_' + p for p in data)}}}]",
                    f'puts "SETUP {c}"', f"report_checks -to [get_pins u_{c}/{data[0]}] -path_delay max",
                    f'puts "CELL {c}"', f"report_checks -unconstrained -to [get_ports {c}_{outs[0]}] -format end",
                    f"report_checks -unconstrained -to [get_ports {c}_{outs[0]}]"]
            continue
        tcl.append(f'puts "CELL {c}"')
        tcl.append(f"report_checks -unconstrained -from [get_ports {c}_{ins[0]}] -to [get_ports {c}_{outs[0]}] -format end")
        tcl.append(f"report_checks -unconstrained -from [get_ports {c}_{ins[0]}] -to [get_ports {c}_{outs[0]}]")
    tfile = os.path.join(work, "sta.tcl")
    open(tfile, "w").write("\n".join(tcl) + "\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", tfile], capture_output=True, text=True, cwd=work)
    log = r.stdout + r.stderr
    open(os.path.join(work, "sta.log"), "w").write(log)
    lines = []
    warns = [l for l in log.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    lines.append(f"FAIL {name} {corner} read_liberty: {len(warns)} warnings/errors: {warns[0]}" if warns
                 else f"PASS {name} {corner} read_liberty with no warning ({len(cells)} cells)")
    parts = log.split("CELL ")[1:]
    setups = {p.split("\n", 1)[0]: p.split("CELL ")[0] for p in log.split("SETUP ")[1:]}
    for c in cells:
        if c in clocks and c in timed:
            m = re.search(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library setup time", setups.get(c, ""), re.M)
            # the data edge STA timed (the worse of the two): its table, rise or fall
            edge = re.search(r"^\s*-?[\d.]+\s+-?[\d.]+ ([\^v]) u_" + c + r"/\w+ \(", setups.get(c, ""), re.M)
            want = setup_edge.get(c, {}).get(edge.group(1) if edge else "", float("nan"))  # nan: no table, a failure
            # STA adds -setup to the required time: a negative setup lengthens it
            ok = m and setup_moved(float(m.group(1)), want)
            lines.append(f"PASS {name} {c} {corner} setup check on {pins[c][0][1]}: required time moved by {m.group(1)} ns = -(table {want:g}, data {'rise' if edge.group(1) == '^' else 'fall'})" if ok
                         else f"FAIL {name} {c} {corner} setup check on {pins[c][0][1]} against {clocks[c]}: "
                         + (f"required time moved by {m.group(1)} ns, table says setup {want:g}" if m else "not reported"))
        if c not in timed:
            want = sorted([f"{p} input" for p in pins[c][0]] + [f"{p} output" for p in pins[c][1]])
            got = sorted(" ".join(l.split()[2:4]) for l in log.splitlines() if l.startswith(f"LIBPIN {c} "))
            lk = re.search(r"^LINKED " + c + r" (\d+) ([\d.]+)", log, re.M)
            am = re.search(r"\bcell\s*\(\s*\"?" + c + r"\"?\s*\)\s*\{[^}]*?\barea\s*:\s*([\d.]+)", text)
            area_ok = lk and am and area_matches(float(lk.group(2)), float(am.group(1)))
            if lk and lk.group(1) == "1" and got == want and area_ok:
                lines.append(f"PASS {name} {c} {corner} linked with pins {', '.join(got)} and area {lk.group(2)} um2 as the "
                             "Liberty declares (no input or no output: no arc, not a timing check)")
            else:
                lines.append(f"FAIL {name} {c} {corner} not linked as the Liberty declares: STA "
                             + (f"instances {lk.group(1)}, area {lk.group(2)}" if lk else "did not link it")
                             + f", pins {got or 'none'}; Liberty pins {want}, area {am.group(1) if am else '?'}")
            continue
        part = next((p for p in parts if p.startswith(c + "\n")), "")
        m = re.search(r"^\s*([\d.]+)\s+data arrival time", part, re.M)
        if m and arrived(float(m.group(1))):
            lines.append(f"PASS {name} {c} {corner} timed {pins[c][0][0]}->{pins[c][1][0]}: arrival {m.group(1)} ns")
        else:
            lines.append(f"FAIL {name} {c} {corner} no timed path {pins[c][0][0]}->{pins[c][1][0]}")
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
