#!/usr/bin/env bash
# usage: flow/selftest.sh [WORKDIR]
# Exercises every flow script on the kit's sky130_fd_sc_hd__mux2_1 (read from the
# PDK at run time into WORKDIR, default a new dir under /tmp; nothing is copied into
# the repo) and on damaged copies: each check states the exit code it must give.
# Exit 0 iff every check behaved as expected.
set -u
F="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
. "$F/common.sh"
T="${1:-$(mktemp -d /tmp/flowdev-selftest.XXXXXX)}"; mkdir -p "$T"; cd "$T" || exit 2
KIT="$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd"
C=sky130_fd_sc_hd__mux2_1; TC=${C}__tapped
PY="$FLOW_PYTHON"; M="$PY $F/selftest/mutate.py"
L=65/20,65/44,66/20,66/44,67/20,67/44,68/20,68/44,69/20,64/20
nbad=0
check() {  # check EXPECTED_RC NAME RESULTFILE CMD...
    local want=$1 name=$2 res=$3; shift 3
    local t0=$(date +%s.%N); "$@" >"$T/$name.stdout" 2>&1; local rc=$?
    local dt=$(echo "$(date +%s.%N) - $t0" | bc)
    local first=$(head -1 "$res" 2>/dev/null)
    local ok=ok; [ "$rc" = "$want" ] || { ok=UNEXPECTED; nbad=$((nbad+1)); }
    printf '%-10s rc=%s want=%s %5.2fs %-22s %s\n' "$ok" "$rc" "$want" "$dt" "$name" "$first"
}

# test data (all in $T)
$M "$KIT/gds/sky130_fd_sc_hd.gds" $C mux2.gds extract
$M mux2.gds $C mux2_li.gds li1move >/dev/null
$M mux2.gds $C mux2_licon.gds licondel 7 >/dev/null
$M mux2.gds $C mux2_swap.gds swaptext A0 A1
$M mux2.gds $C mux2_nopin.gds nopin
awk -v c=$C '$1==".subckt" && $2==c {on=1} on {print} on && $1==".ends" {exit}' "$KIT/spice/sky130_fd_sc_hd.spice" \
  | sed -E 's/w=1e\+06u/w=1/; s/([wl])=([0-9]+)000u/\1=0.\2/g; s/=0\.([0-9]*[1-9])0+( |$)/=0.\1\2/g' > ref.spice
sed -E 's/^(X7 .*) w=0\.65 /\1 w=0.715 /' ref.spice > ref_w10.spice   # +10% on one finger
grep -q 'w=0.715' ref_w10.spice || { echo "selftest: could not make ref_w10.spice"; exit 2; }
touch empty.magicrc

echo "== wrap_taps"
check 0 wrap        /dev/null  $PY $F/klayout/wrap_taps.py mux2.gds $C mux2_t.gds
$PY $F/klayout/wrap_taps.py mux2_li.gds $C mux2_li_t.gds >/dev/null
echo "== Magic DRC"
check 0 mdrc_tapped  r/mdrc_t.txt   $F/magic/drc.sh mux2_t.gds $TC r/mdrc_t.txt
check 1 mdrc_lone    r/mdrc_l.txt   $F/magic/drc.sh mux2.gds $C r/mdrc_l.txt
check 1 mdrc_li1move r/mdrc_li.txt  $F/magic/drc.sh mux2_li_t.gds $TC r/mdrc_li.txt
check 2 mdrc_nocell  r/mdrc_nc.txt  $F/magic/drc.sh mux2.gds nosuch r/mdrc_nc.txt
check 2 mdrc_badrc   r/mdrc_rc.txt  env MAGICRC=$T/empty.magicrc $F/magic/drc.sh mux2.gds $C r/mdrc_rc.txt
echo "== KLayout DRC"
check 0 kdrc_tapped  r/kdrc_t.txt   $F/klayout/drc.sh mux2_t.gds $TC r/kdrc_t.txt
check 1 kdrc_li1move r/kdrc_li.txt  $F/klayout/drc.sh mux2_li_t.gds $TC r/kdrc_li.txt
check 2 kdrc_nocell  r/kdrc_nc.txt  $F/klayout/drc.sh mux2.gds nosuch r/kdrc_nc.txt
echo "== extraction"
check 0 ext          x/mux2.spice.result       $F/magic/extract.sh mux2.gds $C x/mux2.spice
check 0 ext_ports    x/mux2_o.spice.result     $F/magic/extract.sh --ports "A0 A1 S X VGND VNB VPB VPWR" mux2.gds $C x/mux2_o.spice
check 1 ext_nopin    x/mux2_np.spice.result    $F/magic/extract.sh --ports "A0 A1 S X VGND VNB VPB VPWR" mux2_nopin.gds $C x/mux2_np.spice
check 0 ext_cap      x/mux2_c.spice.result     $F/magic/extract.sh --cap mux2.gds $C x/mux2_c.spice
check 0 ext_licon    x/mux2_lc.spice.result    $F/magic/extract.sh mux2_licon.gds $C x/mux2_lc.spice
check 0 ext_swap     x/mux2_sw.spice.result    $F/magic/extract.sh mux2_swap.gds $C x/mux2_sw.spice
echo "== netgen LVS"
check 0 lvs_pass     r/lvs.txt      $F/netgen/lvs.sh x/mux2.spice ref.spice $C r/lvs.txt
check 0 lvs_ordered  r/lvs_o.txt    $F/netgen/lvs.sh x/mux2_o.spice ref.spice $C r/lvs_o.txt
check 1 lvs_w10      r/lvs_w.txt    $F/netgen/lvs.sh x/mux2.spice ref_w10.spice $C r/lvs_w.txt
check 1 lvs_licon    r/lvs_lc.txt   $F/netgen/lvs.sh x/mux2_lc.spice ref.spice $C r/lvs_lc.txt
check 1 lvs_swap     r/lvs_sw.txt   $F/netgen/lvs.sh x/mux2_sw.spice ref.spice $C r/lvs_sw.txt
check 1 lvs_nopin    r/lvs_np.txt   $F/netgen/lvs.sh x/mux2_np.spice.failed ref.spice $C r/lvs_np.txt
check 2 lvs_nocell   r/lvs_nc.txt   $F/netgen/lvs.sh x/mux2.spice ref.spice nosuch r/lvs_nc.txt
echo "== mag round trip and XOR"
mkdir -p mag && (cd mag && printf 'gds read %s\nload %s\nwriteall force\nquit -noprompt\n' "$T/mux2_t.gds" $TC > w.tcl \
  && magic -dnull -noconsole -rcfile "$MAGICRC" w.tcl </dev/null >w.log 2>&1)
check 0 mag2gds      r/rt.gds.result   $F/magic/mag2gds.sh mag $TC r/rt.gds
check 0 xor_rt       r/xor_rt.txt      $PY $F/klayout/xor_cell.py mux2_t.gds r/rt.gds $TC r/xor_rt.txt $L
check 1 xor_li1move  r/xor_li.txt      $PY $F/klayout/xor_cell.py mux2.gds mux2_li.gds $C r/xor_li.txt $L
check 1 xor_licon    r/xor_lc.txt      $PY $F/klayout/xor_cell.py mux2.gds mux2_licon.gds $C r/xor_lc.txt $L
check 2 xor_nothing  r/xor_no.txt      $PY $F/klayout/xor_cell.py mux2.gds mux2.gds $C r/xor_no.txt 70/20
echo "== stray files in $T (want none): $(ls -a "$T" r x | grep -E '\.ext$|^\.(magic|klayout|netgen)_' | tr '\n' ' ')"
[ -z "$(ls -a "$T" r x | grep -E '\.ext$|^\.(magic|klayout|netgen)_')" ] || nbad=$((nbad+1))
echo "selftest dir: $T; unexpected: $nbad"
[ $nbad -eq 0 ]
