#!/usr/bin/env python3
"""The sign-off blocks' constraints against the specification (spec/blocks.toml), stage blocksdc.

Per block: its SDC, evaluated by tclsh with every SDC command it may use recorded (create_clock,
set_input_delay, set_output_delay, set_load, set_timing_derate, set_max_transition,
set_max_capacitance, set_max_fanout, current_design; any other command is recorded as one the
spec does not state), against the spec's clocks (name, ports, period, waveform), I/O delays
(value and clock, inputs but the clocks, every output), output load, derates and limits; its corners: every Liberty file the flow and OpenSTA read (the platform's
LIB_FILES, block.sh's kit Liberty, ours as the check passes it and as config.mk defaults it) of
the spec's corner, the platform's RCX_RULES the spec's rc and not overridden by the block, and no
derate in our Tcl. Each difference is named: `FAIL blocksdc <block> sdc: clock core_clock period
1000 ns, the spec's 10 ns; ...`.

Usage: sdc_check.py check [--spec spec/blocks.toml]     the committed blocks, then the planted copies
       sdc_check.py case DIR                           an independent case (case.toml: [block.<name>]
                                                       clock, io_delay_ns, output_load_pF; [[damaged]]
                                                       and [[control]] in words)
Environment: FLOW_HOME (the platform's config.mk).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

FLOW = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOT = os.path.dirname(FLOW)
SPEC = os.path.join(ROOT, "spec", "blocks.toml")

# SDC commands recorded by tclsh: each prints one line `CMD <args as a Tcl list>`
STUBS = r'''
proc _rec {cmd args} { puts [concat [list $cmd] $args] }
proc current_design {args} { _rec CURRENT_DESIGN {*}$args }
proc get_ports {p} { return [list PORTS $p] }
proc get_clocks {p} { return [list CLOCKS $p] }
proc all_inputs {args} { if {[lsearch $args -no_clocks] >= 0} { return [list ALL_INPUTS_NO_CLOCKS] }; return [list ALL_INPUTS] }
proc all_outputs {args} { return [list ALL_OUTPUTS] }
proc create_clock {args} {
    set name ""; set period ""; set wave {}; set target {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            -name { incr i; set name [lindex $args $i] }
            -period { incr i; set period [lindex $args $i] }
            -waveform { incr i; set wave [lindex $args $i] }
            default { set target $a }
        }
    }
    puts [list CLOCK $name $period $wave $target]
}
proc _delay {kind args} {
    set clock ""; set value ""; set target {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        if {$a eq "-clock"} { incr i; set clock [lindex $args $i] } elseif {[string is double -strict $a]} { set value $a } else { set target $a }
    }
    puts [list $kind $value $clock $target]
}
proc set_input_delay {args} { _delay INPUT_DELAY {*}$args }
proc set_output_delay {args} { _delay OUTPUT_DELAY {*}$args }
proc set_load {args} { puts [list LOAD [lindex $args 0] [lindex $args end]] }
proc set_timing_derate {args} { _rec DERATE {*}$args }
proc set_max_transition {args} { _rec LIMIT set_max_transition {*}$args }
proc set_max_capacitance {args} { _rec LIMIT set_max_capacitance {*}$args }
proc set_max_fanout {args} { _rec LIMIT set_max_fanout {*}$args }
rename unknown _tcl_unknown
proc unknown {cmd args} { puts [list OTHER $cmd {*}$args]; return {} }
'''


def read_sdc(text):
    """{clocks, input_delay, output_delay, load, derates, other} of an SDC's text, by tclsh."""
    with tempfile.TemporaryDirectory() as d:
        sdc = os.path.join(d, "block.sdc")
        open(sdc, "w").write(text)
        tcl = os.path.join(d, "read.tcl")
        open(tcl, "w").write(STUBS + f"\nsource {{{sdc}}}\n")
        r = subprocess.run(["tclsh", tcl], capture_output=True, text=True)
    got = {"clocks": [], "input_delay": [], "output_delay": [], "load": [], "derates": [], "limits": [], "other": [],
           "error": ""}
    if r.returncode != 0:
        got["error"] = (r.stderr.strip().splitlines() or ["tclsh failed"])[0]
    for line in r.stdout.splitlines():
        w = _tcl_words(line)
        if not w:
            continue
        if w[0] == "CLOCK":
            got["clocks"].append({"name": w[1], "period": _f(w[2]), "waveform": [_f(x) for x in _tcl_words(w[3])],
                                  "ports": _target(w[4])})
        elif w[0] in ("INPUT_DELAY", "OUTPUT_DELAY"):
            got[w[0].lower()].append((_f(w[1]), w[2], _target(w[3])))
        elif w[0] == "LOAD":
            got["load"].append((_f(w[1]), _target(w[2])))
        elif w[0] == "DERATE":
            got["derates"].append(" ".join(w[1:]))
        elif w[0] == "LIMIT":
            got["limits"].append(" ".join(w[1:]))
        elif w[0] == "OTHER":
            got["other"].append(" ".join(w[1:]))
    return got


def _tcl_words(s):
    """The words of a Tcl list (braces one level deep)."""
    out, cur, depth = [], "", 0
    for ch in s:
        if ch == "{":
            if depth:
                cur += ch
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth:
                cur += ch
            else:
                out.append(cur)
                cur = ""
        elif ch == " " and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def _f(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def _target(t):
    """`PORTS clk` -> clk; `ALL_OUTPUTS` -> all outputs; ..."""
    w = _tcl_words(t)
    if w[:1] == ["PORTS"]:
        return w[1] if len(w) > 1 else ""
    return {"ALL_INPUTS_NO_CLOCKS": "every input but the clocks", "ALL_INPUTS": "every input",
            "ALL_OUTPUTS": "every output"}.get(t, t)


def _near(a, b):
    """The same number, as an SDC and the spec print it (to 1e-9 of its unit, ns or pF)."""
    return a is not None and b is not None and round(float(a), 9) == round(float(b), 9)


def sdc_diffs(spec, got):
    """What the SDC says that the spec does not: a list of named differences (empty: equal)."""
    out = []
    if got["error"]:
        out.append(f"tclsh could not read it: {got['error']}")
    want = {c["name"]: c for c in spec["clock"]}
    have = {c["name"]: c for c in got["clocks"]}
    for name, c in want.items():
        h = have.get(name)
        if h is None:
            out.append(f"no clock {name}")
            continue
        if not _near(h["period"], c["period_ns"]):
            out.append(f"clock {name} period {h['period']:g} ns, the spec's {c['period_ns']:g} ns")
        wave = h["waveform"] or [0.0, (h["period"] or 0) / 2]
        if len(wave) != 2 or not all(_near(a, b) for a, b in zip(wave, c["waveform_ns"])):
            out.append(f"clock {name} waveform {wave}, the spec's {c['waveform_ns']}")
        if h["ports"] != c["ports"]:
            out.append(f"clock {name} on {h['ports']}, the spec's {c['ports']}")
    for name in sorted(set(have) - set(want)):
        out.append(f"clock {name}, which the spec does not state")
    for kind, target, key in (("input_delay", "every input but the clocks", "input_delay_ns"),
                              ("output_delay", "every output", "output_delay_ns")):
        rows = got[kind]
        words = kind.replace("_", " ")
        if len(rows) != 1:
            out.append(f"{len(rows)} {words} commands, the spec states one")
            continue
        v, clk, tgt = rows[0]
        if not _near(v, spec[key]):
            out.append(f"{words} {v if v is None else format(v, 'g')} ns, the spec's {spec[key]:g} ns")
        if clk != spec["io_clock"]:
            out.append(f"{words} against {clk or 'no clock'}, the spec's {spec['io_clock']}")
        if tgt != target:
            out.append(f"{words} on {tgt}, the spec's {target}")
    if len(got["load"]) != 1:
        out.append(f"{len(got['load'])} set_load commands, the spec states one")
    else:
        v, tgt = got["load"][0]
        if not _near(v, spec["output_load_pF"]):
            out.append(f"output load {v if v is None else format(v, 'g')} pF, the spec's {spec['output_load_pF']:g} pF")
        if tgt != "every output":
            out.append(f"load on {tgt}, the spec's every output")
    if got["derates"] != list(spec.get("derates", [])):
        out.append(f"derates {got['derates'] or 'none'}, the spec's {spec.get('derates') or 'none'}")
    if got["limits"] != list(spec.get("limits", [])):
        out.append(f"limits {got['limits'] or 'none'}, the spec's {spec.get('limits') or 'none'}")
    for o in got["other"]:
        out.append(f"`{o}`, which the spec does not state")
    return out


def make_value(path, name):
    """The value a Makefile-style file gives `name` (`export NAME = ...` or `NAME := ...`,
    continuation lines joined), or None."""
    if not os.path.isfile(path):
        return None
    text = re.sub(r"\\\n", " ", open(path).read())
    m = re.search(r"^(?:export\s+)?" + re.escape(name) + r"\s*[:?+]?=\s*(.*)$", text, re.M)
    return m.group(1).strip() if m else None


def corner_diffs(block, spec, flow_home):
    """Differences of the block's corners: its Liberty files and RC rules against the spec's."""
    out = []
    corners = spec.get("corner", [])
    if len(corners) != 1:
        return [f"{len(corners)} corners stated; the blocks run one flow, at one corner"]
    c = corners[0]
    platform = os.path.join(flow_home, "platforms", "sky130hd", "config.mk")
    libs = make_value(platform, "LIB_FILES")
    if libs is None:
        out.append(f"no LIB_FILES in {platform}")
    else:
        for f in libs.split():
            if f.startswith("$("):
                continue   # ADDITIONAL_LIBS: ours, checked below
            if c["liberty_corner"] not in os.path.basename(f):
                out.append(f"the platform reads {os.path.basename(f)}, not of corner {c['liberty_corner']}")
    rcx = make_value(platform, "RCX_RULES")
    if rcx is None or os.path.basename(rcx) != c["rc"]:
        out.append(f"the platform's RCX_RULES {rcx}, the spec's {c['rc']}")
    cfg = os.path.join(ROOT, spec["config"])
    for name in ("RCX_RULES", "LIB_FILES", "SET_RC_TCL", "CORNER"):
        if make_value(cfg, name) is not None:
            out.append(f"{spec['config']} sets {name}, which the spec does not state")
    ours = make_value(cfg, "CF_LIB_TT")
    if ours is None or c["liberty_corner"] not in ours:
        out.append(f"{spec['config']} reads our Liberty {ours}, not of corner {c['liberty_corner']}")
    sh = open(os.path.join(FLOW, "openroad", "block.sh")).read()
    m = re.search(r'^KIT_LIB="([^"]+)"', sh, re.M)
    if not m or c["liberty_corner"] not in m.group(1):
        out.append(f"block.sh reads the kit's Liberty {m.group(1) if m else '?'}, not of corner {c['liberty_corner']}")
    mk = open(os.path.join(ROOT, "Makefile")).read()
    runs = [(m.group(1), (re.search(r"CF_LIB_TT=(\S+)", line) or re.search("()", "")).group(1).rstrip(")"))
            for line in mk.splitlines() if (m := re.search(r"\$\(call BLOCK_RUN,(\w+),", line))]
    mine = [lib for name, lib in runs if "flow/openroad/" + name == os.path.dirname(spec["sdc"])]
    if not mine or any(c["liberty_corner"] not in lib for lib in mine):
        out.append(f"the check runs it with our Liberty {mine or 'unknown'}, not of corner {c['liberty_corner']}")
    tcls = [os.path.join(ROOT, os.path.dirname(spec["sdc"]), f) for f in os.listdir(os.path.join(ROOT, os.path.dirname(spec["sdc"])))
            if f.endswith(".tcl")] + [os.path.join(FLOW, "openroad", "tcl", f) for f in os.listdir(os.path.join(FLOW, "openroad", "tcl"))]
    for t in sorted(tcls):
        if re.search(r"^\s*set_timing_derate\b", open(t).read(), re.M) and not spec.get("derates"):
            out.append(f"{os.path.relpath(t, ROOT)} sets a timing derate, the spec states none")
    return out


def verdict(tag, block, what, diffs, detail):
    return (f"PASS {tag} {block} {what} {detail}" if not diffs
            else f"FAIL {tag} {block} {what}: " + "; ".join(diffs))


# planted copies of cf_block's SDC: (id, the SDC's text changed, the differences that must be named)
def planted(text):
    def sub(t, pat, rep):
        return re.sub(pat, rep, t, count=1, flags=re.M)
    far = sub(sub(text, r"^set clk_period .*$", "set clk_period 1000.0"), r"^set clk_io_pct .*$", "set clk_io_pct 0.0")
    return [
        ("period_far", far.replace("set_load 0.01", "set_load 0.0"),
         ["clock core_clock period 1000", "input delay 0", "output delay 0", "output load 0"]),
        ("period", sub(text, r"^set clk_period .*$", "set clk_period 10.1"), ["clock core_clock period 10.1"]),
        ("io", sub(text, r"^set clk_io_pct .*$", "set clk_io_pct 0.21"), ["input delay 2.1", "output delay 2.1"]),
        ("load", text.replace("set_load 0.01", "set_load 0.0101"), ["output load 0.0101"]),
        ("waveform", text.replace("-period $clk_period [get_ports clk]", "-period $clk_period -waveform {0 4} [get_ports clk]"),
         ["clock core_clock waveform"]),
        ("derate", text + "set_timing_derate -early 0.95\n", ["derates"]),
        ("limit", text + "set_max_transition 1.0 [current_design]\n", ["limits"]),
        ("extra", text + "set_max_delay 3 -from [all_inputs] -to [all_outputs]\n", ["`set_max_delay"]),
        ("clock", text + "create_clock -name other -period 20 [get_ports clk2]\n", ["clock other, which the spec does not state"]),
    ]


def check(spec_path):
    spec = tomllib.load(open(spec_path, "rb"))["block"]
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    lines = []
    for block, b in spec.items():
        text = open(os.path.join(ROOT, b["sdc"])).read()
        got = read_sdc(text)
        clocks = ", ".join(f"{c['name']} {c['period']:g} ns on {c['ports']}" for c in got["clocks"])
        lines.append(verdict("blocksdc", block, "sdc", sdc_diffs(b, got),
                             f"{b['sdc']}: {clocks}; I/O delay {b['input_delay_ns']:g} ns against {b['io_clock']}; load "
                             f"{b['output_load_pF']:g} pF; no derate, no design-rule limit; nothing else (spec/blocks.toml)"))
        c = b["corner"][0] if b.get("corner") else {}
        lines.append(verdict("blocksdc", block, "corner", corner_diffs(block, b, flow_home),
                             f"{c.get('name')}: every Liberty read of {c.get('liberty_corner')}, RC from {c.get('rc')}, no derate"))
    # planted copies of cf_block's SDC, each caught naming what differs; the SDC as committed passes
    b = spec["cf_block"]
    text = open(os.path.join(ROOT, b["sdc"])).read()
    for ident, new, names in planted(text):
        diffs = sdc_diffs(b, read_sdc(new))
        missing = [n for n in names if not any(d.startswith(n) for d in diffs)]
        ok = diffs and not missing
        lines.append(f"{'PASS' if ok else 'FAIL'} d_blocksdc {ident} {'caught' if ok else 'NOT caught'}"
                     + (f": {'; '.join(diffs)}" if diffs else ": no difference named")
                     + (f" (not named: {', '.join(missing)})" if missing else ""))
    diffs = sdc_diffs(b, read_sdc(text))
    lines.append(f"{'PASS' if not diffs else 'FAIL'} c_blocksdc committed cf_block's SDC as committed"
                 + (" passes" if not diffs else ": " + "; ".join(diffs)))
    # the spec's corner moved: the flow's files must then be named as of another corner
    for ident, change, must in (("corner", {"liberty_corner": "ss_100C_1v60"}, "not of corner ss_100C_1v60"),
                                ("rc", {"rc": "nokit_rcx.rules"}, "the platform's RCX_RULES")):
        diffs = corner_diffs("cf_block", dict(b, corner=[dict(b["corner"][0], **change)]), flow_home)
        ok = any(must in d for d in diffs)
        lines.append(f"{'PASS' if ok else 'FAIL'} d_blocksdc {ident} the spec's {ident} changed "
                     f"{'caught' if ok else 'NOT caught'}: {'; '.join(diffs) or 'no difference named'}")
    return lines


def case(folder, spec_path):
    name = os.path.basename(os.path.normpath(folder))
    path = os.path.join(folder, "case.toml")
    if not os.path.isfile(path):
        return [f"FAIL case {name} no case at {path}"]
    c = tomllib.load(open(path, "rb"))
    spec = tomllib.load(open(spec_path, "rb"))["block"]
    lines = []
    for block, want in c.get("block", {}).items():
        b = spec.get(block)
        if b is None:
            lines.append(f"FAIL case {name} {block} values: the spec states no block {block}")
            continue
        diffs = []
        ck = want.get("clock", {})
        mine = next((x for x in b["clock"] if x["name"] == ck.get("name")), None)
        if mine is None or mine["ports"] != ck.get("port") or not _near(mine["period_ns"], ck.get("period_ns")):
            diffs.append(f"clock {ck}, the spec's {mine}")
        if not (_near(b["input_delay_ns"], want.get("io_delay_ns")) and _near(b["output_delay_ns"], want.get("io_delay_ns"))):
            diffs.append(f"I/O delay {want.get('io_delay_ns')}, the spec's {b['input_delay_ns']} / {b['output_delay_ns']}")
        if not _near(b["output_load_pF"], want.get("output_load_pF")):
            diffs.append(f"load {want.get('output_load_pF')}, the spec's {b['output_load_pF']}")
        if "derates" not in b or not b.get("corner"):
            diffs.append("the spec states no derates or no corners")
        lines.append(verdict(f"case {name}", block, "values", diffs, "the case's values are the spec's (spec/blocks.toml)"))
        text = open(os.path.join(ROOT, b["sdc"])).read()
        for k, d in enumerate(c.get("damaged", []), 1):
            new, names = damage(text, d.get("what", ""))
            if new is None:
                lines.append(f"FAIL case {name} {block} damaged {k} `{d.get('what')}` says nothing this script can make")
                continue
            diffs = sdc_diffs(b, read_sdc(new))
            missing = [n for n in names if not any(x.startswith(n) for x in diffs)]
            ok = diffs and not missing and d.get("expect", "").startswith("FAIL")
            lines.append(f"{'PASS' if ok else 'FAIL'} case {name} {block} damaged {k} {'caught' if ok else 'NOT caught'}: "
                         + ("; ".join(diffs) or "no difference") + (f" (not named: {', '.join(missing)})" if missing else ""))
        for k, d in enumerate(c.get("control", []), 1):
            diffs = sdc_diffs(b, read_sdc(text))
            ok = not diffs and d.get("expect", "") == "PASS"
            lines.append(f"{'PASS' if ok else 'FAIL'} case {name} {block} control {k} the SDC as committed "
                         + ("passes" if not diffs else "fails: " + "; ".join(diffs)))
    return lines


def damage(text, what):
    """The SDC changed as the words say (`period A -> B ns`, `I/O delay X`, `load X`), and the
    differences that must then be named; (None, []) when the words say nothing of these."""
    new, names = text, []
    m = re.search(r"period\s+[\d.]+\s*->\s*([\d.]+)\s*ns", what)
    if m:
        new = re.sub(r"^set clk_period .*$", f"set clk_period {m.group(1)}", new, count=1, flags=re.M)
        names.append(f"clock core_clock period {float(m.group(1)):g}")
    m = re.search(r"I/O delay\s+([\d.]+)", what)
    if m:
        period = float(re.search(r"^set clk_period (\S+)", new, re.M).group(1))
        new = re.sub(r"^set clk_io_pct .*$", f"set clk_io_pct {float(m.group(1)) / period:g}", new, count=1, flags=re.M)
        names += ["input delay", "output delay"]
    m = re.search(r"\bload\s+([\d.]+)", what)
    if m:
        new = re.sub(r"^set_load \S+", f"set_load {m.group(1)}", new, count=1, flags=re.M)
        names.append("output load")
    return (new, names) if names else (None, [])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["check", "case"])
    ap.add_argument("folder", nargs="?")
    ap.add_argument("--spec", default=SPEC)
    a = ap.parse_args()
    lines = check(a.spec) if a.what == "check" else case(a.folder, a.spec)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
