#!/usr/bin/env bash
# usage: flow/netgen/lvs.sh LAYSPICE REFSPICE CELL OUT
# netgen -batch lvs of subckt CELL in LAYSPICE (Magic extraction) against CELL in
# REFSPICE, kit setup sky130A_setup.tcl, JSON + text report. PASS iff final result
# "Circuits match uniquely", no property errors, no pin-matching failure, no bad
# nets/devices (judged by lvs_check.py; netgen itself always exits 0).
# The netgen report is kept as OUT.netgen.log. Exit 0 PASS, 1 FAIL, 2 tool error.
set -u
. "$(dirname "${BASH_SOURCE[0]}")/../common.sh"
[ $# -eq 4 ] || { echo "usage: $0 LAYSPICE REFSPICE CELL OUT" >&2; exit 2; }
CELL="$3"; OUT="$(outpath "$4")" || { echo "bad output dir for $4" >&2; exit 2; }
need_tool netgen
[ -x "$FLOW_PYTHON" ] || error "python not found: $FLOW_PYTHON"
need_file "$1"; need_file "$2"; need_file "$NETGEN_SETUP"
LAY="$(abspath "$1")"; REF="$(abspath "$2")"
for f in "$LAY" "$REF"; do
    grep -qiE "^\.subckt[[:space:]]+$CELL([[:space:]]|$)" "$f" || error "no .subckt $CELL in $f"
done
mkwork "netgen_lvs.$CELL"
touch "$WORK/start.stamp"
( cd "$WORK" && netgen -batch lvs "$LAY $CELL" "$REF $CELL" \
    "$NETGEN_SETUP" "$WORK/lvs.out" -json </dev/null >"$WORK/tool.log" 2>&1 )
rc=$?
grep -q "Cannot find cell" "$WORK/tool.log" && error "netgen: $(grep -m1 'Cannot find cell' "$WORK/tool.log")"
[ -f "$WORK/lvs.out" ] || error "netgen wrote no report (exit $rc)"
[ -f "$WORK/lvs.json" ] || error "netgen wrote no JSON report"
[ "$WORK/start.stamp" -nt "$WORK/lvs.out" ] && error "netgen report older than this run"
grep -qF "Reading setup file $NETGEN_SETUP" "$WORK/tool.log" || error "netgen did not read the setup $NETGEN_SETUP"
grep -q '^Error' "$WORK/tool.log" && error "netgen: $(grep -m1 '^Error' "$WORK/tool.log")"

"$FLOW_PYTHON" "$FLOW_DIR/netgen/lvs_check.py" "$WORK/lvs.out" "$WORK/lvs.json" "$CELL" > "$WORK/verdict" 2>>"$WORK/tool.log"
rc=$?
[ $rc -le 1 ] || error "$(head -1 "$WORK/verdict")"
cp -f "$WORK/lvs.out" "$OUT.netgen.log"
verdict="$(head -1 "$WORK/verdict")"
{
    echo "tool: netgen $(netgen -batch quit </dev/null 2>/dev/null | grep -m1 -o 'Netgen [0-9.]*') setup $NETGEN_SETUP"
    echo "layout: $LAY  reference: $REF  cell: $CELL"
    echo "full report: $OUT.netgen.log"
    tail -n +2 "$WORK/verdict"
} > "$WORK/body"
finish "$WORK/body" "$verdict"
