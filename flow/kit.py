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
