#!/usr/bin/env bash
# usage: [CF_BLOCK_DIR=DIR] flow/openroad/block.sh [OUTDIR]   (default OUTDIR: <repo>/build/<name>)
#
# Block-level check of our cells: OpenROAD-flow-scripts (platform sky130hd) places and
# routes a design folder (CF_BLOCK_DIR, default flow/openroad/block: cf_block.v, which
# instantiates by name every cf__ cell of lib/crossfinger_sky130__tt_025C_1v80.lib between kit
# flip-flops and kit logic; flow/openroad/dblock: the double-height cells on SITE cf_dbl);
# then sign-off on the result. The folder holds config.mk, <top>.v, <top>.sdc and block.env
# (shell: TOP, NAME, default views, the damaged-copy swap). Each check writes one line to
# OUTDIR/results.txt:
#     PASS|FAIL <name> <check> <detail>
# checks: orfs, cells, route_drc, antenna, magic_drc, klayout_drc, lvs, sta, sta_<path> (block.env
# STA_PATHS), sta_drv, d_lvs, d_sta (with STA_PATHS), d_drc
# A check whose input does not exist (flow stopped early) is FAIL "not run: ...",
# never PASS. Details per check in OUTDIR/checks/, ORFS work in OUTDIR/orfs/,
# size and stage times in OUTDIR/summary.txt (also printed).
# Exit 0 whenever the checks ran (the caller counts FAIL lines); 2 if it could not
# run at all (tool or input missing).
#
# Environment: FLOW_HOME (/opt/orfs/flow), PDK_ROOT (/opt/pdk), PDK (sky130A),
# NUM_CORES (at most this many OpenROAD threads per ORFS stage; default JOBS, else $(nproc)),
# CF_BLOCK_DIR (default flow/openroad/block), CF_LEF / CF_LIB_TT / CF_GDS / CF_SPICE_DIR override
# the library views (defaults in the folder's block.env: lib/, build/.../library.gds, cells/*/*.spice).
# Cores: every ORFS stage runs in make's job slots (flow/jobslots.py hold): the slot of this
# recipe and as many of make's free tokens as there are when the stage starts, up to NUM_CORES;
# ORFS gets NUM_CORES = the slots held (its `-threads`), so a block never runs more threads than
# the slots it holds. No wall-clock limit: a slow machine is not a failure.
set -u
HERE="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
ROOT="$(cd "$HERE/../.." && pwd)"
BLOCK="$(cd "${CF_BLOCK_DIR:-$HERE/block}" && pwd)"   # design dir (config.mk, <top>.v/.sdc, block.env)
TCL="$HERE/tcl"                                        # sign-off scripts shared by every block
FLOWS="$ROOT/flow"
SLOTS=(python3 "$FLOWS/jobslots.py")
PREFIX=cf__
[ -f "$BLOCK/block.env" ] || { echo "block.sh: no $BLOCK/block.env" >&2; exit 2; }
# TOP, NAME, CF_LEF/CF_LIB_TT/CF_GDS/CF_SPICE_DIR defaults, DMG_CELL/DMG_PINS (d_lvs swap)
. "$BLOCK/block.env"

: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
export FLOW_HOME PDK_ROOT PDK
[ -d "$PDK_ROOT/$PDK/libs.tech" ] || { echo "block.sh: ERROR: no process kit at $PDK_ROOT/$PDK (set PDK_ROOT and PDK)" >&2; exit 2; }
: "${NUM_CORES:=${JOBS:-$(nproc)}}"
# absolute: ORFS runs in its work folder, so a relative view path would not be found there
abspath() { case "$1" in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac; }
CF_LEF=$(abspath "$CF_LEF"); CF_LIB_TT=$(abspath "$CF_LIB_TT"); CF_GDS=$(abspath "$CF_GDS"); CF_SPICE_DIR=$(abspath "$CF_SPICE_DIR")
FLOW_PYTHON="${FLOW_PYTHON:-/opt/eda/bin/python}"
KIT_LIB="$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE="$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETGEN_SETUP="$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl"

OUTDIR="${1:-$ROOT/build/$NAME}"
mkdir -p "$OUTDIR" || { echo "block.sh: cannot create $OUTDIR" >&2; exit 2; }
OUTDIR="$(cd "$OUTDIR" && pwd)"
RES="$OUTDIR/results.txt"; SUM="$OUTDIR/summary.txt"
CHK="$OUTDIR/checks"; WORK="$OUTDIR/orfs"
# fresh run: nothing from an earlier run may be mistaken for this one's output
rm -rf "$WORK" "$CHK" "$RES" "$SUM"
mkdir -p "$WORK" "$CHK"
: > "$RES"; : > "$SUM"

die() { echo "block.sh: cannot run: $*" >&2; echo "FAIL $NAME setup $*" >> "$RES"; exit 2; }
result() {  # result PASS|FAIL CHECK DETAIL...
    local v="$1" c="$2" line; shift 2
    line=$(echo "$v $NAME $c $*" | tr '\n' ' ' | tr -s ' ' | sed 's/ *$//')
    echo "$line" >> "$RES"; echo "$line"
}
info() { echo "$*" | tee -a "$SUM"; }
judge() { python3 "$FLOWS/openroad/block_judge.py" "$@"; }  # judge route|antenna|sta NUMBERS...: why not met
now() { date +%s.%N; }
dt() { awk -v a="$1" -v b="$2" 'BEGIN{printf "%.1f", b-a}'; }

# ---------------------------------------------------------------- prerequisites
for t in make openroad yosys sta magic netgen klayout python3 awk; do
    command -v "$t" >/dev/null 2>&1 || die "tool not on PATH: $t"
done
[ -x "$FLOW_PYTHON" ] || die "python not found: $FLOW_PYTHON"
for f in "$FLOW_HOME/Makefile" "$KIT_LIB" "$KIT_SPICE" "$NETGEN_SETUP" \
         "$CF_LEF" "$CF_LIB_TT" "$CF_GDS" "$BLOCK/config.mk" "$BLOCK/$TOP.v" "$BLOCK/$TOP.sdc" \
         "$FLOWS/magic/drc.sh" "$FLOWS/klayout/drc.sh" "$FLOWS/magic/extract.sh" \
         "$FLOWS/netgen/lvs_check.py"; do
    [ -f "$f" ] || die "input missing: $f (run 'make cells lib' in $ROOT?)"
done
# our cells = the cells of our Liberty; each needs its LVS schematic
OUR_CELLS=$(grep -oE '^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?'"$PREFIX"'[A-Za-z0-9_]+' "$CF_LIB_TT" \
            | sed -E 's/.*\(\s*"?//' | sort -u)
[ -n "$OUR_CELLS" ] || die "no $PREFIX cells in $CF_LIB_TT"
OUR_SPICE=""
for c in $OUR_CELLS; do
    [ -f "$CF_SPICE_DIR/$c.spice" ] || die "LVS schematic missing: $CF_SPICE_DIR/$c.spice"
    OUR_SPICE="$OUR_SPICE $CF_SPICE_DIR/$c.spice"
done

T_ALL=$(now)
info "$NAME $TOP: OUTDIR $OUTDIR, NUM_CORES at most $NUM_CORES (job slots per stage), nproc $(nproc), our cells: $(echo $OUR_CELLS)"

# ---------------------------------------------------------------- ORFS
# ORFS makefiles are not safe under an outer make's -j / jobserver: run them without MAKEFLAGS
# (one ORFS step at a time), NUM_CORES from the environment that jobslots.py hold sets
ORFS_MAKE=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$BLOCK/config.mk" "WORK_HOME=$WORK"
           "CF_LEF=$CF_LEF" "CF_LIB_TT=$CF_LIB_TT" "CF_GDS=$CF_GDS")
R="$WORK/results/sky130hd/$TOP/base"; L="$WORK/logs/sky130hd/$TOP/base"; P="$WORK/reports/sky130hd/$TOP/base"
touch "$OUTDIR/.start.stamp"
ORFS_OK=1; FAILED_STAGE=""; STAGE_TIMES=""
for stage in synth floorplan place cts route finish; do
    t0=$(now)
    ( cd "$WORK" && "${SLOTS[@]}" hold --most "$NUM_CORES" --env NUM_CORES -- "${ORFS_MAKE[@]}" "$stage" ) > "$WORK/make_$stage.log" 2>&1
    rc=$?
    k=$(grep -m1 -oE '^jobslots: [0-9]+ slot' "$WORK/make_$stage.log" | grep -oE '[0-9]+')
    t1=$(now); STAGE_TIMES="$STAGE_TIMES $stage=$(dt "$t0" "$t1")s/${k:-?}t"
    info "orfs $stage: $(dt "$t0" "$t1") s on ${k:-?} threads (exit $rc)"
    if [ $rc -ne 0 ]; then ORFS_OK=0; FAILED_STAGE=$stage; break; fi
done
T_ORFS=$(now)
fresh() { [ -s "$1" ] && [ "$1" -nt "$OUTDIR/.start.stamp" ]; }
if [ $ORFS_OK = 1 ]; then
    missing=""
    for f in 6_final.gds 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
        fresh "$R/$f" || missing="$missing $f"
    done
    if [ -z "$missing" ]; then result PASS orfs "all stages finished:$STAGE_TIMES"
    else ORFS_OK=0; result FAIL orfs "outputs missing or stale:$missing"; fi
else
    err=$(grep -h -m3 -E '^\[ERROR|^ERROR|^Error' "$WORK/make_$FAILED_STAGE.log" | tr '\n' ' ' | cut -c1-400)
    result FAIL orfs "stopped in stage $FAILED_STAGE (log $WORK/make_$FAILED_STAGE.log): $err"
fi
GDS="$R/6_final.gds"; ODB="$R/6_final.odb"

# ---------------------------------------------------------------- cells
# every cell of our Liberty must be placed in the block (the block is the test of
# the whole library: a new cell without an instance fails here)
NETLIST=""
for f in 6_final.v 1_synth.v 1_2_yosys.v; do fresh "$R/$f" && { NETLIST="$R/$f"; break; }; done
if [ -z "$NETLIST" ]; then
    result FAIL cells "not run: no netlist (synthesis did not finish)"
else
    absent=""; used=""
    for c in $OUR_CELLS; do
        k=$(grep -cE "^[[:space:]]*$c[[:space:]]" "$NETLIST")
        [ "$k" -gt 0 ] && used="$used $c:$k" || absent="$absent $c"
    done
    if [ -z "$absent" ]; then result PASS cells "every cell of our Liberty instantiated in $(basename "$NETLIST"):$used"
    else result FAIL cells "not instantiated in $(basename "$NETLIST"):$absent (add them to $BLOCK/$TOP.v)"; fi
fi

# ---------------------------------------------------------------- post-route facts
POST="$CHK/post_odb.log"; PWR_V="$CHK/${TOP}_pwr.v"; ANT="$CHK/antenna.rpt"
if fresh "$ODB"; then
    t0=$(now)
    CF_ODB="$ODB" CF_PWR_V="$PWR_V" CF_ANT_RPT="$ANT" CF_PREFIX="$PREFIX" \
        openroad -no_init -exit "$TCL/post_odb.tcl" > "$POST" 2>&1
    info "openroad post (netlist with power pins, antenna, size): $(dt "$t0" "$(now)") s"
    if grep -q '^POST_ODB_DONE' "$POST"; then
        read -r _ dx0 dy0 dx1 dy1 < <(grep '^DIE ' "$POST")
        read -r _ cx0 cy0 cx1 cy1 < <(grep '^CORE ' "$POST")
        read -r _ ni nlog nphys < <(grep '^INSTS ' "$POST")
        info "die: $(awk -v a="$dx0" -v b="$dy0" -v c="$dx1" -v d="$dy1" 'BEGIN{printf "%.2f x %.2f um = %.1f um2", c-a, d-b, (c-a)*(d-b)}')"
        info "core: $(awk -v a="$cx0" -v b="$cy0" -v c="$cx1" -v d="$cy1" 'BEGIN{printf "%.2f x %.2f um = %.1f um2", c-a, d-b, (c-a)*(d-b)}')"
        info "instances: $ni total, $nlog logic, $nphys tap/fill/decap/diode, $(awk '/^OURS /{print $2}' "$POST") of ours"
        info "masters: $(awk '/^MASTER /{printf "%s:%s ", $2, $3}' "$POST")"
    else
        info "openroad post script failed: $(grep -m2 -E 'ERROR|Error' "$POST" | tr '\n' ' ')"
    fi
fi

# ---------------------------------------------------------------- route_drc
# global route: finished, no overflow; detailed route: finished, 0 violations in
# the final DRT iteration and in the 5_route_drc.rpt written by ORFS.
GRT_LOG="$L/5_1_grt.log"; DRT_LOG="$L/5_2_route.log"; DRC_RPT="$P/5_route_drc.rpt"
if ! fresh "$DRT_LOG" || ! fresh "$GRT_LOG" || ! fresh "$R/5_route.odb"; then
    result FAIL route_drc "not run: global/detailed route did not finish (stage ${FAILED_STAGE:-?})"
else
    why=""
    # congestion table "Total  <resource> <demand> <usage>%  <overflow H / V / total>"
    ovf=$(awk '/^Total[[:space:]]/ && /%/ {s=$0; sub(/.*%/, "", s); gsub(/\//, " ", s); n=split(s, a, " "); t=0
              for (i = 1; i <= n; i++) t += a[i]; v=t} END{print v}' "$GRT_LOG")
    grep -q 'DRT-0198\] Complete detail routing' "$DRT_LOG" || why="$why detailed route did not complete;"
    nv=$(grep -oE 'Number of violations = [0-9]+' "$DRT_LOG" | tail -1 | grep -oE '[0-9]+$')
    if [ -f "$DRC_RPT" ]; then nr=$(awk '/violation type/ {n++} END {print n + 0}' "$DRC_RPT")
    else nr="?"; why="$why $(basename "$DRC_RPT") missing;"; fi
    j=$(judge route "${ovf:-?}" "${nv:-?}" "$nr"); [ -z "$j" ] || why="$why $j;"
    if [ -z "$why" ]; then result PASS route_drc "global route overflow 0; detailed route complete, 0 violations (log and $(basename "$DRC_RPT"))"
    else result FAIL route_drc "$why"; fi
fi

# ---------------------------------------------------------------- antenna
if ! fresh "$ODB"; then result FAIL antenna "not run: no 6_final.odb"
elif ! grep -q '^POST_ODB_DONE' "$POST"; then result FAIL antenna "not run: openroad post script failed ($POST)"
else
    an=$(grep -oE 'Found [0-9]+ net violations' "$POST" | grep -oE '[0-9]+' | tail -1)
    ap=$(grep -oE 'Found [0-9]+ pin violations' "$POST" | grep -oE '[0-9]+' | tail -1)
    # what check_antennas reads of our cells: every signal pin of ours must carry a gate or a
    # diffusion area, or the count says nothing of them
    ANTPINS="$CHK/antenna_pins.txt"
    CF_ODB="$ODB" CF_PREFIX="$PREFIX" openroad -python -exit "$FLOWS/openroad/antenna_pins.py" > "$ANTPINS" 2>&1
    j=$(judge antenna "${an:-?}" "${ap:-?}"); jp=$(judge antenna_pins "$ANTPINS")
    if [ -z "$j$jp" ]; then result PASS antenna "check_antennas on 6_final.odb: 0 net, 0 pin violations; $(judge antenna_seen "$ANTPINS")"
    else result FAIL antenna "check_antennas: ${j:+$j; }$jp ($ANT, $POST, $ANTPINS)"; fi
fi

# ---------------------------------------------------------------- magic / klayout DRC
run_flow_check() {  # name script args... : the flow script's first result line is its verdict
    local name="$1" script="$2"; shift 2
    local out="$CHK/$name.txt" t0; t0=$(now)
    bash "$script" "$@" "$out" > "$CHK/$name.stdout" 2>&1
    info "$name: $(dt "$t0" "$(now)") s"
    local v; v=$(head -1 "$out" 2>/dev/null)
    case "$v" in
        PASS) result PASS "$name" "$(grep -m1 -E '^(errors|items):' "$out") ($out)" ;;
        FAIL*) result FAIL "$name" "${v#FAIL } ($out)" ;;
        *) result FAIL "$name" "tool error: ${v:-no result} ($out)" ;;
    esac
}
if fresh "$GDS"; then
    run_flow_check magic_drc "$FLOWS/magic/drc.sh" "$GDS" "$TOP"
    run_flow_check klayout_drc "$FLOWS/klayout/drc.sh" "$GDS" "$TOP"
else
    result FAIL magic_drc "not run: no 6_final.gds"
    result FAIL klayout_drc "not run: no 6_final.gds"
fi

# ---------------------------------------------------------------- LVS
# lvs_run NAME REF_VERILOG: netgen of the Magic extraction against REF_VERILOG + SPICE
# libraries; verdict by flow/netgen/lvs_check.py. Prints the verdict line.
LAY="$CHK/${TOP}_extracted.spice"
lvs_run() {
    local name="$1" refv="$2" d="$CHK/$1"
    mkdir -p "$d"
    ( cd "$d" && CF_LAY="$LAY" CF_REF_V="$refv" CF_REF_SPICE="$KIT_SPICE $OUR_SPICE" CF_TOP="$TOP" \
        CF_SETUP="$NETGEN_SETUP" CF_OUT="$d/lvs.out" \
        netgen -batch source "$TCL/lvs.tcl" < /dev/null > "$d/netgen.log" 2>&1 )
    if [ ! -s "$d/lvs.out" ] || [ ! -s "$d/lvs.json" ]; then echo "ERROR netgen wrote no report ($d/netgen.log)"; return; fi
    grep -qF "Reading setup file $NETGEN_SETUP" "$d/netgen.log" || { echo "ERROR netgen did not read $NETGEN_SETUP"; return; }
    "$FLOW_PYTHON" "$FLOWS/netgen/lvs_check.py" "$d/lvs.out" "$d/lvs.json" "$TOP" > "$d/verdict.txt" 2>&1
    head -1 "$d/verdict.txt"
}
LVS_READY=0
if ! fresh "$GDS"; then result FAIL lvs "not run: no 6_final.gds"
elif [ ! -s "$PWR_V" ]; then result FAIL lvs "not run: no netlist with power pins ($POST)"
else
    t0=$(now)
    bash "$FLOWS/magic/extract.sh" "$GDS" "$TOP" "$LAY" > "$CHK/extract.stdout" 2>&1
    ev=$(head -1 "$LAY.result" 2>/dev/null)
    info "magic extraction: $(dt "$t0" "$(now)") s ($ev)"
    if [ "$ev" != PASS ] || ! fresh "$LAY"; then result FAIL lvs "not run: extraction failed: ${ev:-no result} ($LAY.result)"
    else
        LVS_READY=1
        t0=$(now); v=$(lvs_run lvs "$PWR_V"); info "netgen lvs: $(dt "$t0" "$(now)") s"
        case "$v" in
            PASS) result PASS lvs "netgen: Circuits match uniquely, no property errors, pins match ($(grep -m1 '^devices:' "$CHK/lvs/verdict.txt" | cut -c1-120); $CHK/lvs/lvs.out)" ;;
            FAIL*) result FAIL lvs "${v#FAIL } ($CHK/lvs/lvs.out)" ;;
            *) result FAIL lvs "tool error: ${v:-no verdict} ($CHK/lvs)" ;;
        esac
    fi
fi

# ---------------------------------------------------------------- STA
STA_LOG="$CHK/sta.log"
run_sta() {  # run_sta SDC LOG: OpenSTA on the routed block (kit + our tt Liberty, SPEF)
    CF_KIT_LIB="$KIT_LIB" CF_OUR_LIB="$CF_LIB_TT" CF_NETLIST="$R/6_final.v" CF_SDC="$1" \
    CF_SPEF="$R/6_final.spef" CF_TOP="$TOP" CF_OUR_INSTS="$OUR_INSTS" \
    CF_STA_PATHS="$(echo "${STA_PATHS:-}" | awk -F'|' 'NF >= 3 {print $1 "|" $3}')" \
        sta -no_init -exit "$TCL/sta.tcl" > "$2" 2>&1
}
# sta_paths LOG: one "PASS|FAIL name detail" per block.env STA_PATHS line ("name|regexes
# joined by ' && '|report_checks arguments"): the path section holds a met path (slack MET,
# none VIOLATED) and matches every regex.
sta_paths() {
    local log="$1" line name regs sec why slack rx
    while IFS= read -r line; do
        [ -n "$line" ] || continue
        name=${line%%|*}; regs=${line#*|}; regs=${regs%%|*}
        sec=$(sed -n "/^=== path $name\$/,/^=== end path $name\$/p" "$log")
        why=""
        [ -n "$sec" ] || why=" no report section;"
        echo "$sec" | grep -q 'VIOLATED' && why="$why violated;"
        slack=$(echo "$sec" | grep -m1 -E 'slack \(MET\)' | awk '{print $1}')
        [ -n "$slack" ] || why="$why no met path;"
        while IFS= read -r rx; do
            [ -z "$rx" ] || echo "$sec" | grep -qE "$rx" || why="$why no '$rx';"
        done < <(echo "$regs" | sed 's/ && /\n/g')
        if [ -z "$why" ]; then
            echo "PASS $name slack +$slack ns: $(echo "$sec" | grep -m1 '^Startpoint:' | cut -d' ' -f2-) -> $(echo "$sec" | grep -m1 '^Endpoint:' | cut -d' ' -f2-)"
        else echo "FAIL $name$why"; fi
    done < <(echo "${STA_PATHS:-}")
}
if ! fresh "$R/6_final.v" || ! fresh "$R/6_final.spef" || ! fresh "$R/6_final.sdc"; then
    result FAIL sta "not run: no routed netlist/SPEF/SDC"
    result FAIL sta_drv "not run: no routed netlist/SPEF/SDC"
else
    OUR_INSTS=$(awk -v p="$PREFIX" '$1 ~ "^"p {print $2}' "$R/6_final.v" | tr '\n' ' ')
    t0=$(now)
    run_sta "$R/6_final.sdc" "$STA_LOG"
    info "opensta: $(dt "$t0" "$(now)") s"
    period=$(grep -m1 -E '^[[:space:]]*core_clock[[:space:]]' "$STA_LOG" | awk '{print $2}')
    smax=$(awk '/^WORST_SLACK_MAX /{print $2}' "$STA_LOG"); smin=$(awk '/^WORST_SLACK_MIN /{print $2}' "$STA_LOG")
    why=""
    grep -q '^STA_DONE' "$STA_LOG" || why="$why sta did not finish;"
    grep -qE '^(Error|ERROR)' "$STA_LOG" && why="$why $(grep -m1 -E '^(Error|ERROR)' "$STA_LOG");"
    [ -n "$period" ] || why="$why no clock core_clock;"
    # the setup and hold reports must hold real paths
    npaths=$(awk '/slack \((MET|VIOLATED)\)/ {n++} END {print n + 0}' "$STA_LOG")
    # every driver annotated from the SPEF ("Found N unannotated drivers.", "Found N partially ...")
    ann_sec=$(sed -n '/=== parasitic annotation/,/=== clocks/p' "$STA_LOG")
    unann=$(echo "$ann_sec" | grep -oE 'Found [0-9]+ unannotated drivers' | grep -oE '[0-9]+')
    part=$(echo "$ann_sec" | grep -oE 'Found [0-9]+ partially unannotated drivers' | grep -oE '[0-9]+')
    [ -n "$unann" ] && [ -n "$part" ] || why="$why no SPEF annotation report;"
    # unannotated drivers are listed one per line after the count; an output pin with
    # no net at all (DANGLING_OUTPUTS, e.g. a CTS dummy load) has nothing to annotate
    dangling=" $(awk '/^DANGLING_OUTPUTS/{$1=""; print}' "$STA_LOG") "
    real_unann=""
    for pin in $(echo "$ann_sec" | sed -n '/unannotated drivers\./,/^Found/p' | grep -v '^Found' | awk '{print $1}'); do
        case "$dangling" in *" $pin "*) ;; *) real_unann="$real_unann $pin" ;; esac
    done
    [ -z "$real_unann" ] || why="$why drivers without parasitics:$real_unann;"

    # our cells appear on timed paths, all met
    # (path lines only: a section's "--- inst (master) pin" header names every cell)
    ours_sec=$(sed -n '/=== worst path through each/,/^=== \(path\|check types\)/p' "$STA_LOG" | grep -v '^--- ')
    ours_on=$(echo "$ours_sec" | grep -oE "\($PREFIX[A-Za-z0-9_]+\)" | sort -u | tr -d '()' | tr '\n' ' ')
    [ -n "$ours_on" ] || why="$why none of our cells on a reported path;"
    ours_viol=$(echo "$ours_sec" | awk '/VIOLATED/ {n++} END {print n + 0}')
    # the numbers against their limits (flow/openroad/block_judge.py, spec/limits.toml)
    j=$(judge sta "${smax:-?}" "${smin:-?}" "$npaths" "${part:-?}" "$ours_viol"); [ -z "$j" ] || why="$why $j;"
    if [ -z "$why" ]; then
        result PASS sta "clock core_clock ${period} ns; setup WNS +${smax} ns, hold WNS +${smin} ns (tt; every connected driver SPEF-annotated, ${unann} unannotated with no net); our cells on paths: ${ours_on}($STA_LOG)"
    else result FAIL sta "$why (clock ${period:-?} ns; $STA_LOG)"; fi
    # required paths of block.env (STA_PATHS), one line each
    while read -r v name detail; do
        if grep -q '^STA_DONE' "$STA_LOG"; then result "$v" "sta_$name" "$detail"
        else result FAIL "sta_$name" "not run: sta did not finish ($STA_LOG)"; fi
    done < <(sta_paths "$STA_LOG")
    # design rules (max slew / capacitance / fanout from the Liberty files), own line
    drv_sec=$(sed -n '/=== check types/,/=== unconstrained/p' "$STA_LOG")
    if ! grep -q '^STA_DONE' "$STA_LOG"; then result FAIL sta_drv "not run: sta did not finish ($STA_LOG)"
    else
        nd=$(echo "$drv_sec" | grep -c 'VIOLATED')
        if [ "$nd" = 0 ]; then result PASS sta_drv "no max slew/capacitance/fanout violations (tt, SPEF)"
        else
            worst=$(echo "$drv_sec" | grep 'VIOLATED' | grep -E "\b($(echo $OUR_INSTS | tr ' ' '|'))/" | head -3 | awk '{printf "%s slew %s > limit %s; ", $1, $3, $2}')
            result FAIL sta_drv "$nd pins over max slew/capacitance/fanout (tt, SPEF): ${worst}($STA_LOG)"
        fi
    fi
fi

# ---------------------------------------------------------------- d_lvs (damaged copy)
# Reference netlist copy with two input nets of one of our cells swapped (block.env:
# DMG_CELL, a regex of the master, and DMG_PINS, two pins): the same LVS procedure must fail on it.
if [ $LVS_READY = 1 ]; then
    DMG="$CHK/${TOP}_pwr_damaged.v"
    what=$("$FLOW_PYTHON" - "$PWR_V" "$DMG" "$DMG_CELL" $DMG_PINS <<'PY'
import re, sys
src, dst, cell, p0, p1 = sys.argv[1:]
text = open(src).read()
# first instance of the cell: "master name ( ... .P0(x), ... .P1(y) ... );"
m = re.search(r"^\s*(%s)\s+(\S+)\s*\((.*?)\);" % cell, text, re.S | re.M)
if not m:
    sys.exit("no %s instance in %s" % (cell, src))
body = m.group(3)
a0 = re.search(r"\.%s\(([^)]*)\)" % p0, body); a1 = re.search(r"\.%s\(([^)]*)\)" % p1, body)
if not a0 or not a1 or a0.group(1).strip() == a1.group(1).strip():
    sys.exit("instance %s: %s/%s not found or equal" % (m.group(2), p0, p1))
nb = body.replace(a0.group(0), ".%s(@@P1@@)" % p0).replace(a1.group(0), ".%s(%s)" % (p1, a0.group(1)))
nb = nb.replace("@@P1@@", a1.group(1))
open(dst, "w").write(text[:m.start(3)] + nb + text[m.end(3):])
print("%s %s: %s %s <-> %s %s" % (m.group(1), m.group(2), p0, a0.group(1).strip(), p1, a1.group(1).strip()))
PY
)
    if [ $? -ne 0 ] || [ ! -s "$DMG" ]; then result FAIL d_lvs "NOT caught: damaged copy could not be made ($what)"
    else
        v=$(lvs_run d_lvs "$DMG")
        case "$v" in
            # caught only for its reason: netgen names nets or pins that do not match
            FAIL*"bad nets"*|FAIL*"pin matching failed"*) result PASS d_lvs "caught: reference with $what -> ${v#FAIL }" ;;
            FAIL*) result FAIL d_lvs "NOT caught for its reason (no bad net or pin named): reference with $what -> ${v#FAIL }" ;;
            PASS) result FAIL d_lvs "NOT caught: reference with $what passed LVS" ;;
            *) result FAIL d_lvs "NOT caught: LVS on the damaged copy did not run: ${v:-no verdict}" ;;
        esac
    fi
else
    result FAIL d_lvs "NOT caught: not run (no extraction / LVS of the real block)"
fi

# ---------------------------------------------------------------- d_sta (damaged copy)
# (only with block.env STA_PATHS and DMG_SDC) A copy of 6_final.sdc without every statement
# matching DMG_SDC (e.g. the clock of the pushes): OpenSTA must still finish, and every
# STA_PATHS check must FAIL on it.
if [ -n "${STA_PATHS:-}" ] && [ -n "${DMG_SDC:-}" ]; then
    DSDC="$CHK/${TOP}_damaged.sdc"; DLOG="$CHK/d_sta.log"
    if ! grep -q '^STA_DONE' "$STA_LOG" 2>/dev/null; then result FAIL d_sta "NOT caught: not run (no STA of the real block)"
    else
        # statements joined across backslash-newlines, the matching ones dropped
        n=$(awk -v rx="$DMG_SDC" '{ s = s $0 } /\\$/ { s = s "\n"; next } { if (s ~ rx) d++; else print s > out; s = "" }
                END { print d + 0 }' out="$DSDC" "$R/6_final.sdc")
        run_sta "$DSDC" "$DLOG"
        res=$(sta_paths "$DLOG")
        np=$(echo "$res" | grep -c .); nf=$(echo "$res" | grep -c '^FAIL')
        if [ "$n" = 0 ]; then result FAIL d_sta "NOT caught: no statement of 6_final.sdc matches '$DMG_SDC'"
        elif ! grep -q '^STA_DONE' "$DLOG"; then result FAIL d_sta "NOT caught: sta did not finish on the damaged SDC ($DLOG)"
        elif [ "$nf" = "$np" ]; then result PASS d_sta "caught: 6_final.sdc without its $n statements matching '$DMG_SDC' fails all $np path checks ($(echo "$res" | sed 's/^FAIL //; s/;$//' | paste -sd';' | sed 's/;/; /g'))"
        else result FAIL d_sta "NOT caught: without the '$DMG_SDC' statements $((np - nf)) of $np path checks still pass ($DLOG)"; fi
    fi
fi

# ---------------------------------------------------------------- d_drc (damaged copy)
# A copy of 6_final.gds with a met1 square narrower than m1.1 (0.10 um, also below m1.6
# area) dropped into the core: Magic and the kit's KLayout deck must both report it.
if fresh "$GDS"; then
    DGDS="$CHK/${TOP}_damaged.gds"
    what=$("$FLOW_PYTHON" - "$GDS" "$DGDS" "$TOP" <<'PY'
import sys
import klayout.db as db
src, dst, top = sys.argv[1:]
ly = db.Layout(); ly.read(src)
c = ly.cell(top)
bb = c.dbbox()
# a spot near the core's middle with no met1 within 0.3 um (a square dropped onto a wire or a
# rail would merge with it and violate nothing), 0.10 x 0.10 um on met1 drawing (68/20)
m1 = db.Region(c.begin_shapes_rec(ly.layer(68, 20)))
m1.merge()
cx, cy = round((bb.left + bb.right) / 2, 2), round((bb.bottom + bb.top) / 2, 2)
spot = None
for r in range(0, 200):
    for dx, dy in ((r, 0), (-r, 0), (0, r), (0, -r), (r, r), (-r, -r), (r, -r), (-r, r)):
        x, y = round(cx + dx * 0.05, 2), round(cy + dy * 0.05, 2)
        probe = db.Region(db.DBox(x - 0.3, y - 0.3, x + 0.4, y + 0.4).to_itype(ly.dbu))
        if (probe & m1).is_empty():
            spot = (x, y)
            break
    if spot:
        break
if spot is None:
    sys.exit("no met1-free spot near the core's middle")
x, y = spot
c.shapes(ly.layer(68, 20)).insert(db.DBox(x, y, x + 0.10, y + 0.10))
ly.write(dst)
print("met1 0.10 x 0.10 um at (%.2f, %.2f)" % (x, y))
PY
)
    if [ $? -ne 0 ] || [ ! -s "$DGDS" ]; then
        result FAIL d_drc "NOT caught: damaged copy could not be made ($what)"
    else
        for tool in magic klayout; do
            bash "$FLOWS/$tool/drc.sh" "$DGDS" "$TOP" "$CHK/d_drc_$tool.txt" > "$CHK/d_drc_$tool.stdout" 2>&1
            v=$(head -1 "$CHK/d_drc_$tool.txt" 2>/dev/null)
            case "$v" in
                # caught only for its reason: the square's width or area rule named (m1.1, m1.6)
                FAIL*) rules=$(grep -oE '\b(met1|m1)\.(1|6)\b' "$CHK/d_drc_$tool.txt" | sort -u | paste -sd, -)
                    if [ -n "$rules" ]; then result PASS d_drc "$tool caught $what: ${v#FAIL } ($rules)"
                    else result FAIL d_drc "$tool NOT caught for its reason (no m1.1/m1.6 named): ${v#FAIL }"; fi ;;
                PASS) result FAIL d_drc "$tool did NOT catch $what" ;;
                *) result FAIL d_drc "$tool NOT caught: tool error: ${v:-no result} ($CHK/d_drc_$tool.txt)" ;;
            esac
        done
    fi
else
    result FAIL d_drc "NOT caught: not run (no 6_final.gds)"
fi

T_END=$(now)
info "run time: orfs $(dt "$T_ALL" "$T_ORFS") s ($STAGE_TIMES ), checks $(dt "$T_ORFS" "$T_END") s, total $(dt "$T_ALL" "$T_END") s (ORFS threads per stage: the job slots it held, at most $NUM_CORES)"
info "results: $RES ($(grep -c '^PASS' "$RES") PASS, $(grep -c '^FAIL' "$RES") FAIL)"
exit 0
