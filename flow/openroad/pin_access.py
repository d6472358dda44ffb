#!/usr/bin/env python3
"""Every signal pin of every cell in a LEF has an access point for OpenROAD's detailed router.

The block router (TritonRoute) stops a whole block with DRT-0073 when one pin of one cell has
none; this finds it per cell in seconds. One instance of each macro, every signal pin on a
port, placed in a row of `unithd` sites with a site between cells, the sky130hd tracks, then
`pin_access` (flow/openroad/tcl/pin_access.tcl). One line per cell:
    PASS|FAIL <name> <cell> ...
Usage: pin_access.py LEF WORK OUT [--name NAME]
"""
import os
import re
import subprocess
import sys

POWER = {"VGND", "VPWR", "VNB", "VPB"}
HERE = os.path.dirname(os.path.abspath(__file__))


def macros(lef_text):
    """Macro name -> its signal pin names, in LEF order."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*\n(.*?)^END \1\s*$", lef_text, re.S | re.M):
        out[m.group(1)] = [p for p in re.findall(r"^\s*PIN (\S+)", m.group(2), re.M) if p not in POWER]
    return out


def main():
    args = sys.argv[1:]
    name = "pin_access"
    if "--name" in args:
        i = args.index("--name")
        name = args[i + 1]
        del args[i:i + 2]
    lef, work, out = args
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    cells = macros(open(lef).read())
    if not cells:
        open(out, "w").write(f"FAIL {name} no MACRO in {lef}\n")
        return
    ports, body = [], []
    for i, (c, pins) in enumerate(cells.items()):
        ports += [f"p{i}_{p}" for p in pins]
        body.append(f"  {c} u{i} (" + ", ".join(f".{p}(p{i}_{p})" for p in pins) + ");")
    v = os.path.join(work, "top.v")
    open(v, "w").write("module top (" + ", ".join(ports) + ");\n"
                       + "".join(f"  inout {p};\n" for p in ports) + "\n".join(body) + "\nendmodule\n")
    env = dict(os.environ, CF_LEF=os.path.abspath(lef), CF_VERILOG=v,
               FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    r = subprocess.run(["openroad", "-exit", "-no_init", os.path.join(HERE, "tcl", "pin_access.tcl")],
                       capture_output=True, text=True, cwd=work, env=env)
    log = r.stdout + r.stderr
    open(os.path.join(work, "openroad.log"), "w").write(log)
    lines = []
    # DRT-0073 is raised once every pin has been tried: the cells it does not name passed
    done = "Complete pin access" in log or "DRT-0073" in log
    for i, (c, pins) in enumerate(cells.items()):
        bad = sorted(set(re.findall(rf"DRT-0073\] No access point for u{i}/(\S+) ", log)))
        if bad:
            lines.append(f"FAIL {name} {c} no access point for pin {', '.join(bad)} (DRT-0073)")
        elif not done:
            err = next((l for l in log.splitlines() if "ERROR" in l or l.startswith("Error")), "openroad stopped")
            lines.append(f"FAIL {name} {c} pin access not run: {err}")
        else:
            lines.append(f"PASS {name} {c} every signal pin ({', '.join(pins)}) has an access point")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
