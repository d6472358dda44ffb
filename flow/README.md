# Sign-off flow scripts (SKY130A)

Every script checks one cell and writes a result file whose first line is `PASS`,
`FAIL <reason with counts>` or `ERROR <reason>`, followed by details.
Exit status: 0 PASS, 1 FAIL, 2 tool/usage error (tool missing, file or cell missing,
Tcl error, wrong tech, nothing compared). ERROR is never PASS.

Environment: `PDK_ROOT` (default /opt/pdk), `PDK` (sky130A); overridable `MAGICRC`,
`NETGEN_SETUP`, `KLAYOUT_DECK`, `FLOW_PYTHON` (/opt/eda/bin/python), `FLOW_KEEP=1` keeps the
private work dir. No run has a wall-clock limit (a loaded machine is slow, not wrong); loops
that could run away are bounded by a count (bisection steps, router iterations).
Cores: `make -jN` bounds every tool process of every recipe together. Parallel benches take
each further worker's slot from make's jobserver (`jobslots.py`: `run`, `map`, `hold`;
`crossfinger` the same in `src/jobs.rs`), else run `JOBS` at a time; each ngspice run has
its own working folder and one thread (`OMP_NUM_THREADS=1`, `set num_threads=1`).
Each run works in its own `mktemp -d` dir `.<tool>.<cell>.XXXXXX` beside its output
file (Magic runs there with `-dnull -noconsole`, so `.ext` files never land in the
caller's cwd); results are installed with an atomic rename. Safe under `make -j`.

| script | usage | result file | time/call |
|---|---|---|---|
| `magic/drc.sh` (+`drc.tcl`) | `GDS CELL OUT` | OUT | ~1.1 s |
| `klayout/drc.sh` (+`lyrdb_count.py`) | `GDS CELL OUT` | OUT | ~2.8–3.3 s |
| `magic/extract.sh` (+`extract.tcl`) | `[--cap] [--ports "P1 P2 .."] GDS CELL OUTSPICE` | OUTSPICE.result | ~0.35 s |
| `netgen/lvs.sh` (+`lvs_check.py`) | `LAYSPICE REFSPICE CELL OUT` | OUT (+ OUT.netgen.log) | ~0.1 s |
| `magic/mag2gds.sh` (+`mag2gds_cell.tcl`) | `MAGDIR CELL OUTGDS` | OUTGDS.result | ~0.5 s |
| `klayout/xor_cell.py` | `A.gds B.gds CELL OUT 65/20,66/20,...` | OUT | ~0.14 s |
| `klayout/wrap_taps.py` | `IN.gds CELL OUT.gds` | (exit 0/2) | ~0.2 s |
| `selftest.sh` (+`selftest/mutate.py`) | `[WORKDIR [RESULTS]]` | RESULTS (default WORKDIR/results.txt; stdout: a table with times) | ~17 s |

`selftest.sh` is stage `selftest` of `make check` (`make -j3 build/check/selftest/results.txt`
runs it alone, WORKDIR `build/check/selftest/work`; run on its own, WORKDIR defaults to `build/selftest`,
removed and made anew). It runs every script above on the kit's `sky130_fd_sc_hd__mux2_1`, read
from the kit at run time, and on damaged copies of it made by `selftest/mutate.py` (li1 moved
5 nm, a licon deleted, A0/A1 texts swapped, pin shapes deleted, a finger 10 % wider in the
reference, a missing cell, an empty magicrc, nothing to XOR), and writes one line per case,
decided in one function (`verdict`): a case that must exit 0 is a gate
(`PASS|FAIL selftest <case>`, first line of its result `PASS`); a case that must exit 1 or 2 is
a damaged copy (`PASS|FAIL d_selftest <case>`), caught only when the exit code is the one it
must give AND its result names the reason: Magic the rules (lone cell: exactly LU.2, LU.3,
nwell.4; li1 moved: exactly li.3 and licon.1, the li1 also moved off its poly contact), the
KLayout deck li.3 alone, LVS the mismatch (property w 0.65 vs 0.715; a net unmatched; pins A0
and A1; pins A0 A1 S X without a layout pin), extraction the missing ports, XOR the layer
(67/20, 66/44), and an exit-2 case its ERROR text (the missing cell, the wrong tech `minimum`,
nothing compared). Gate `selftest data` names any test copy it could not make; gate
`selftest stray_files` finds no `.ext` file or script work dir left behind, and its damaged
copy `d_selftest stray_planted` (a `.ext` file and a work dir planted) must name both. Times are informative only.

## What each one checks
* **magic/drc.sh**: `gds read`, `load CELL`, `drc euclidean on`, `drc style drc(full)`,
  `drc check`, `drc catchup`; counts the boxes of `drc listall why` (coordinates in um,
  top-cell frame). ERROR if the tech is not sky130A (a bad `-rcfile` silently gives tech
  `minimum`), the style is not `drc(full)`, the cell is absent or has zero area.
* **klayout/drc.sh**: kit deck with `feol=1 beol=1 offgrid=1 thr=1`, absolute report path
  (the deck otherwise writes relative to the *input* file). ERROR unless the log shows the
  FEOL, BEOL and OFFGRID-ANGLES sections, the lyrdb exists, is not older than the run, is
  for CELL and defines >= 100 rule categories (236 today). Items are listed with their
  cell name and coordinates in that cell's frame (the deck reports hierarchically).
  The deck has no tap/latch-up rules: always run Magic too.
* **magic/extract.sh**: `extract all; ext2spice lvs; ext2spice -o`. `--cap`:
  `ext2spice cthresh 0; ext2spice subcircuit top on` (no `lvs`), `**FLOATING` comments
  stripped. `--ports` renumbers ports (`port NAME index i`) and FAILs unless the `.subckt`
  line is exactly that list. OUTSPICE is written only on PASS (else `OUTSPICE.failed`).
* **netgen/lvs.sh**: `netgen -batch lvs ... sky130A_setup.tcl out -json`. PASS needs
  final result "Circuits match uniquely.", no property errors, no "failed pin matching"
  / "port errors" / unmatched pins in the JSON, empty badnets/badelements, equal device
  and net counts. ERROR if the setup was not read, the cell is not in either netlist,
  or no report/JSON was written.
* **magic/mag2gds.sh**: prepends MAGDIR to Magic's search path (`.` and the kit `mag`
  dirs are on it already: a same-named kit view could otherwise win), `load
  MAGDIR/CELL`, `gds write`; result lists the file every cell was loaded from.
* **klayout/xor_cell.py**: flattened, merged XOR per layer; a layer empty in both is equal;
  all layers empty in both = ERROR (nothing compared).
* **klayout/wrap_taps.py**: top `CELL__tapped` = kit `tapvpwrvgnd_1` at x=-0.46, CELL at
  0, tap at x=W; W from the boundary layer (235/4, else 236/0, else 81/4). The tap is read
  from the kit GDS at run time.

## Findings (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8)
* **Ports from GDS** (sky130A cifinput style): a text becomes a *port* only if it is on
  a pin datatype (67/16, 68/16, 64/16, 122/16 ...) or a `.../5` text sits on a pin-datatype
  shape. A 67/5 text without a 67/16 shape under it is a plain label: the net is named
  but is NOT in the `.subckt` line (netgen then fails pin matching). No `port makeall`
  needed (it would make every label a port, internal ones too).
  Text on both 67/5 and 67/16 is harmless (duplicate port entries, same index).
* **Bulk pins**: nfet bulk is `VNB` and a port only with the kit-style 122/16 shape +
  64/59 `VNB` text (or a `VNB` text on 122/16). Text alone on 64/59 names the net but no
  port; with nothing, bulk is `VSUBS` and not in the port list. Same for `VPB`: 64/16
  shape + 64/5 text (else the nwell net is `w_<x>_<y>#`, not a port).
* **Port order**: Magic writes ports by port index, assigned at `gds read`; for the kit
  mux2_1 it is `VNB VPB VGND VPWR X A1 S A0`; moving the texts to 67/16 gave
  `... S A1 A0 X`. Not predictable: use `--ports`, or read the `.subckt` line.
* **Device line** (`ext2spice lvs`):
  `X3 VGND a_505_21# a_439_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1449 pd=1.11 as=0.0693 ps=0.75 w=0.42 l=0.15`
  i.e. `X d g s b model ad pd as ps w l` in um (the magicrc sets `ext2spice scale off`).
  Internal nets are `a_<x>_<y>#`. The kit `.spice` (`w=420000u`) also matches.
* netgen property tolerance (kit setup) is 1%: w 0.65 vs 0.715 is reported as
  `delta=9.52%, cutoff=1%` and the final line still says "Circuits match uniquely."
  followed by "Property errors were found." - hence the separate check.
* netgen JSON has pins, devices, nets, badnets, badelements, properties but no final
  verdict: the text report is read too.
* Magic DRC `drc listall why` includes errors inside subcells (coordinates in the top
  frame). A lone kit cell: 18 boxes (nwell.4, LU.2, LU.3); between taps: 0.
* A Tcl error in a Magic script leaves Magic waiting/looping: every Tcl body is in
  `catch` and ends with `quit -noprompt`.
* Magic `cellname filepath` *prints* rather than returns; use `cellname list filepath`.

## Names shared with the batch harness
`signoff.py` (the per-set batch harness) uses `magic/mag2gds.tcl` and `klayout/xor.py`
with its own interfaces (FLOW_CELLS/FLOW_OUT; OURDIR RTDIR CELLS LAYERS OUTDIR). The
per-cell scripts here therefore use `magic/mag2gds_cell.tcl` and `klayout/xor_cell.py`.
