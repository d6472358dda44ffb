#!/usr/bin/env bash
# usage: flow/nokit.sh WORKDIR RESULTS
# Every entry point of the flow refuses a kit that is not on this machine (PDK=nokit): exit
# non-zero, ONE line of output naming the missing path $PDK_ROOT/nokit, and nothing written
# into its output folder. Control: the same entry with the real kit does not print that line.
# One PASS/FAIL line per entry point into RESULTS.
set -euo pipefail
W=$1 RES=$2
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
EDA_PY=${PYTHON_EXE:-/opt/eda/bin/python}
MISSING="$PDK_ROOT/nokit"
rm -rf "$W" && mkdir -p "$W"
: > "$RES"

# refuses NAME CMD...: run CMD (its output folder is $W/NAME/out) under PDK=nokit
refuses() {
    local name=$1 rc=0; shift
    (cd "$ROOT" && PDK=nokit "$@") > "$W/$name.txt" 2>&1 < /dev/null || rc=$?
    local n; n=$(wc -l < "$W/$name.txt")
    if [ "$rc" -eq 0 ]; then
        echo "FAIL nokit $name exit 0 with PDK=nokit" >> "$RES"
    elif [ "$n" -ne 1 ] || ! grep -qF "$MISSING" "$W/$name.txt"; then
        echo "FAIL nokit $name: $n lines, not one naming $MISSING: $(head -c 200 "$W/$name.txt" | tr '\n' '|')" >> "$RES"
    elif [ -e "$W/$name/out" ]; then
        echo "FAIL nokit $name wrote $W/$name/out" >> "$RES"
    else
        echo "PASS nokit $name exit $rc: $(cat "$W/$name.txt")" >> "$RES"
    fi
}
# control NAME CMD...: the same entry with the real kit never prints the no-kit line
control() {
    local name=$1 rc=0; shift
    (cd "$ROOT" && "$@") > "$W/c_$name.txt" 2>&1 < /dev/null || rc=$?   # any exit: only the line counts
    if grep -q 'no process kit' "$W/c_$name.txt"; then
        echo "FAIL nokit control $name: refused the real kit $PDK_ROOT/$PDK" >> "$RES"
    else
        echo "PASS nokit control $name: real kit $PDK_ROOT/$PDK accepted (exit $rc)" >> "$RES"
    fi
}

o() { echo "$W/$1/out/result"; }
refuses make make --no-print-directory -s cells
control make make --no-print-directory -s -n cells
refuses magic_drc flow/magic/drc.sh x.gds x "$(o magic_drc)"
control magic_drc flow/magic/drc.sh "$W/none.gds" x "$W/c_magic_drc/result"
refuses magic_extract flow/magic/extract.sh x.gds x "$(o magic_extract)"
refuses magic_mag2gds flow/magic/mag2gds.sh x x "$(o magic_mag2gds)"
refuses magic_cap flow/magic/cap.sh x.gds x.txt "$W/magic_cap/out"
refuses netgen_lvs flow/netgen/lvs.sh x.spice x.spice x "$(o netgen_lvs)"
refuses klayout_drc flow/klayout/drc.sh x.gds x "$(o klayout_drc)"
refuses block flow/openroad/block.sh "$W/block/out"
refuses signoff python3 flow/signoff.py x "$W/signoff/out"
refuses funcsim python3 flow/spice/funcsim.py --cells x --netlists x --models x --out "$W/funcsim/out"
control funcsim python3 flow/spice/funcsim.py --help
refuses rows "$EDA_PY" flow/klayout/rows.py x.gds x.txt "$W/rows/out/t.gds" "$W/rows/out/c.txt"
refuses liberty target/release/crossfinger liberty --netlists x --widths x --corner tt_025C_1v80 \
    --out "$W/liberty/out/x.lib" --work "$W/liberty/out/work"
refuses models target/release/crossfinger models --out "$W/models/out"
refuses models_check python3 flow/spice/models_check.py --cut x --work "$W/models_check/out" --out "$W/models_check/out.txt"
refuses bench python3 flow/bench.py --cf x --models x --cells x --widths x --double x --double-lef x --work "$W/bench/out"
