#!/usr/bin/env bash
# Extract every cell of a set with parasitic capacitance, for simulation.
# Usage: cap.sh ARRAY.gds CELLS.txt OUTDIR  ->  OUTDIR/<cell>.cap.spice
set -euo pipefail
. "$(dirname "$0")/../common.sh"   # PDK_ROOT, PDK (exported; refuses a missing kit)
gds=$(realpath "$1") cells=$(realpath "$2") out=$3
mkdir -p "$out" && out=$(realpath "$out")
rc=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
here=$(cd "$(dirname "$0")" && pwd)
mrc=0
(cd "$out" && FLOW_GDS=$gds FLOW_CELLS=$cells FLOW_OUT=$out FLOW_EXTRACT=cap \
  magic -dnull -noconsole -rcfile "$rc" "$here/signoff.tcl" > cap.log 2>&1 < /dev/null) || mrc=$?
# Magic's exit code says little (quit from Tcl); the status file's DONE line says it finished
grep -q '^DONE' "$out/signoff.status" 2>/dev/null \
  || { echo "cap.sh: magic (exit $mrc) did not finish: $(cat "$out/signoff.status" 2>/dev/null) (log $out/cap.log)"; exit 2; }
# Capacitors in a fixed order: two extractions of one layout simulate to the same digits.
python3 "$here/canon.py" "$out"/*.cap.spice
