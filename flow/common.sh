# Shared helpers for flow/*/*.sh.  Source it; do not execute.
# Contract of every flow script: result file whose first line is PASS or
# "FAIL <reason>", exit 0 PASS, 1 FAIL, 2 tool/usage error (result file then
# starts with "ERROR <reason>" so nothing downstream can mistake it for PASS).

: "${PDK_ROOT:=/opt/pdk}"
: "${PDK:=sky130A}"
export PDK_ROOT PDK
# the kit every script below reads: refuse at once, in one line, when it is not there
[ -d "$PDK_ROOT/$PDK/libs.tech" ] || {
    echo "$(basename "$0"): ERROR: no process kit at $PDK_ROOT/$PDK (set PDK_ROOT and PDK)" >&2; exit 2; }
FLOW_DIR="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
MAGICRC="${MAGICRC:-$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc}"
NETGEN_SETUP="${NETGEN_SETUP:-$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl}"
KLAYOUT_DECK="${KLAYOUT_DECK:-$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc}"
FLOW_PYTHON="${FLOW_PYTHON:-/opt/eda/bin/python}"

# error MSG...: write "ERROR msg" to $OUT (if set) and exit 2
error() {
    echo "$(basename "$0"): ERROR: $*" >&2
    if [ -n "${OUT:-}" ]; then
        mkdir -p "$(dirname "$OUT")" 2>/dev/null
        {
            echo "ERROR $*"
            if [ -n "${WORK:-}" ] && [ -f "$WORK/tool.log" ]; then
                echo "--- tool log tail:"; tail -n 40 "$WORK/tool.log"
            fi
        } > "$OUT.tmp.$$"
        mv -f "$OUT.tmp.$$" "$OUT"
    fi
    exit 2
}

need_tool() { command -v "$1" >/dev/null 2>&1 || error "tool not found on PATH: $1"; }
need_file() { [ -f "$1" ] || error "file not found: $1"; }

# abspath FILE (file need not exist; its directory must)
abspath() { local d; d="$(cd "$(dirname "$1")" 2>/dev/null && pwd)" || return 1; echo "$d/$(basename "$1")"; }
# outpath FILE: like abspath, creating the directory first (for output files)
outpath() { mkdir -p "$(dirname "$1")" 2>/dev/null; abspath "$1"; }

# mkwork TAG: private temp dir beside $OUT; removed on exit unless FLOW_KEEP=1
mkwork() {
    local od; od="$(dirname "$OUT")"
    mkdir -p "$od" || error "cannot create $od"
    WORK="$(mktemp -d "$od/.$1.XXXXXX")" || error "mktemp failed in $od"
    if [ "${FLOW_KEEP:-0}" != 1 ]; then trap 'rm -rf "$WORK"' EXIT; else echo "work dir kept: $WORK" >&2; fi
    trap 'exit 130' INT TERM HUP
}

# finish FILE_WITH_BODY VERDICT: atomically install result, exit by verdict
finish() {
    local body="$1" verdict="$2"
    { echo "$verdict"; cat "$body"; } > "$OUT.tmp.$$" && mv -f "$OUT.tmp.$$" "$OUT" || error "cannot write $OUT"
    echo "$verdict"
    case "$verdict" in PASS) exit 0 ;; FAIL*) exit 1 ;; *) exit 2 ;; esac
}

# run_magic TCLSCRIPT: magic batch in $WORK, log to $WORK/tool.log
run_magic() {
    # no wall-clock limit: a loaded machine is slow, not wrong (the scripts end in `quit`)
    ( cd "$WORK" && magic -dnull -noconsole -rcfile "$MAGICRC" "$1" </dev/null >"$WORK/tool.log" 2>&1 )
    return 0
}
