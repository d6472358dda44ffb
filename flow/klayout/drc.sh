#!/usr/bin/env bash
# usage: flow/klayout/drc.sh GDS CELL OUT
# Kit KLayout deck (sky130A_mr.drc) with feol=1 beol=1 offgrid=1 thr=1 on CELL.
# PASS iff the report database has 0 items. Exit 0 PASS, 1 FAIL, 2 tool error.
# Note: the deck has no tap/latch-up rules and misses some rules: run Magic too.
set -u
. "$(dirname "${BASH_SOURCE[0]}")/../common.sh"
[ $# -eq 3 ] || { echo "usage: $0 GDS CELL OUT" >&2; exit 2; }
OUT="$3"; CELL="$2"
need_tool klayout
[ -x "$FLOW_PYTHON" ] || error "python with klayout module not found: $FLOW_PYTHON"
need_file "$1"; need_file "$KLAYOUT_DECK"
GDS="$(abspath "$1")"; OUT="$(outpath "$OUT")" || error "bad output dir for $3"
mkwork "klayout_drc.$CELL"

# The cell must exist and have nonzero area (a check on nothing must not pass).
bbox=$("$FLOW_PYTHON" - "$GDS" "$CELL" <<'PY' 2>"$WORK/tool.log"
import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1]); c = l.cell(sys.argv[2])
if c is None: sys.exit(3)
b = c.dbbox(); print(b.left, b.bottom, b.right, b.top, b.width() * b.height())
PY
) ; rc=$?
[ $rc -eq 3 ] && error "cell $CELL not found in $GDS"
[ $rc -eq 0 ] || error "cannot read $GDS with klayout.db"
read -r x0 y0 x1 y1 area <<<"$bbox"
awk -v a="$area" 'BEGIN{exit !(a>0)}' || error "cell $CELL has zero area in $GDS"

RDB="$WORK/drc.lyrdb"
touch "$WORK/start.stamp"
( cd "$WORK" && klayout -b -r "$KLAYOUT_DECK" \
    -rd input="$GDS" -rd top_cell="$CELL" -rd report="$RDB" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 </dev/null >"$WORK/tool.log" 2>&1 )
rc=$?
[ $rc -eq 0 ] || error "klayout exited $rc: $(grep -m1 '^ERROR' "$WORK/tool.log")"
[ -f "$RDB" ] || error "klayout wrote no report database"
[ "$WORK/start.stamp" -nt "$RDB" ] && error "report database older than this run"
for sec in "FEOL section" "BEOL section" "OFFGRID-ANGLES section"; do
    grep -q "^$sec" "$WORK/tool.log" || error "deck did not run its $sec (rule groups off?)"
done
"$FLOW_PYTHON" "$FLOW_DIR/klayout/lyrdb_count.py" --list 5 "$RDB" >"$WORK/count.txt" 2>>"$WORK/tool.log" \
    || error "cannot parse $RDB"
top=$(awk '/^TOPCELL /{print $2}' "$WORK/count.txt")
[ "$top" = "$CELL" ] || error "report is for cell '$top', not $CELL"
ncat=$(awk '/^CATEGORIES /{print $2}' "$WORK/count.txt")
[ "${ncat:-0}" -ge 100 ] || error "only ${ncat:-0} rule categories in report (expected the full deck)"
n=$(awk '/^COUNT /{print $2}' "$WORK/count.txt")

BODY="$WORK/body"
{
    echo "tool: $(klayout -v) deck $KLAYOUT_DECK feol beol offgrid; cell $CELL from $GDS"
    echo "bbox_um: $x0 $y0 $x1 $y1; rule categories run: $ncat"
    echo "items: $n (coordinates in the named cell's frame, um)"
    grep -E '^(CAT|ITEM) ' "$WORK/count.txt"
} > "$BODY"
if [ "$n" -eq 0 ]; then finish "$BODY" PASS
else
    nr=$(grep -c '^CAT ' "$WORK/count.txt")
    finish "$BODY" "FAIL klayout drc: $n items in $nr rules ($(grep '^CAT ' "$WORK/count.txt" | awk '{printf "%s%s:%s", s, $3, $2; s=","}'))"
fi
