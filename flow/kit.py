"""The process kit every flow script reads: $PDK_ROOT/$PDK (defaults /opt/pdk, sky130A).

`kit.root()` returns its folder, or stops the calling script with ONE line naming the missing
path (exit 2), before anything is written.
"""
import os
import sys


def name():
    return os.environ.get("PDK", "sky130A")


def root():
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), name())
    if not os.path.isdir(os.path.join(p, "libs.tech")):
        sys.stderr.write(f"{os.path.basename(sys.argv[0])}: ERROR: no process kit at {p} (set PDK_ROOT and PDK)\n")
        sys.exit(2)
    return p


def full_models():
    """The kit's own combined model library (every device of the process)."""
    return os.path.join(root(), "libs.tech/combined/sky130.lib.spice")


def models():
    """The model library every bench loads: $CF_MODELS when set (the Makefile sets it to the kit's
    library cut to our devices by `crossfinger models`, which ngspice loads in 0.1 s rather than
    4 s; stage models shows it prints the kit's numbers), else the kit's own. A CF_MODELS that is
    not a file stops the script with one line."""
    p = os.environ.get("CF_MODELS")
    if not p:
        return full_models()
    if not os.path.isfile(p):
        sys.stderr.write(f"{os.path.basename(sys.argv[0])}: ERROR: CF_MODELS={p}: no such file (make {p})\n")
        sys.exit(2)
    return os.path.abspath(p)
