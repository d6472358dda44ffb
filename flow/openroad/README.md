# Block-level check in OpenROAD-flow-scripts (`block.sh`)

`[CF_BLOCK_DIR=flow/openroad/<design>] flow/openroad/block.sh [OUTDIR]` (default design `block`,
OUTDIR `build/<name>`) runs ORFS (`sky130hd`, our LEF, tt Liberty and GDS as `ADDITIONAL_*`) on
the design folder, then signs the result off. A design folder holds `config.mk`, `<top>.v`,
`<top>.sdc` and `block.env` (shell: `TOP`, `NAME`, the default views, the `d_lvs` swap, and
optionally `STA_PATHS`/`DMG_SDC`); the sign-off Tcl (`tcl/post_odb.tcl`, `tcl/lvs.tcl`,
`tcl/sta.tcl`) is shared. Two designs: `block/` (`cf_block`, every single-height cell) and
`dblock/` (`cf_dblock`, the double-height cells on SITE `cf_dbl`). One line per check in
`OUTDIR/results.txt`: `PASS|FAIL <name> <check> <detail>`. Exit 0 whenever it ran (count the FAIL lines), 2 if a
tool or input is missing. A check whose input was not produced is `FAIL ... not run`.

| check | what PASS needs |
|---|---|
| `orfs` | synth, floorplan, place, cts, route, finish all exit 0; fresh `6_final.{gds,odb,v,spef,sdc}` |
| `cells` | every cell of our tt Liberty has an instance in `6_final.v` (else the synthesised netlist) |
| `route_drc` | `5_1_grt.log` congestion table overflow 0; `5_2_route.log` "Complete detail routing" and last "Number of violations = 0"; `5_route_drc.rpt` has no violation |
| `antenna` | `check_antennas` on `6_final.odb`: 0 net and 0 pin violations; and every signal pin of every cell of ours placed in the block carries antenna data in the database (a gate area, a diffusion area or both, `antenna_pins.py`), the verdict listing them: a pin without it would leave its nets judged without our cells |
| `magic_drc` | `flow/magic/drc.sh` (drc(full), tech verified sky130A, `drc listall why` boxes) = 0 |
| `klayout_drc` | `flow/klayout/drc.sh` (kit deck, feol/beol/offgrid, absolute report) = 0 items |
| `lvs` | Magic extraction (`flow/magic/extract.sh`) vs `write_verilog -include_pwr_gnd` of `6_final.odb` + kit `sky130_fd_sc_hd.spice` + our cells' SPICE (`CF_SPICE_DIR/<cell>.spice`), netgen (`tcl/lvs.tcl`), verdict by `flow/netgen/lvs_check.py` |
| `sta` | OpenSTA, kit tt + our tt Liberty, `6_final.v`, `6_final.sdc` + propagated clock, `6_final.spef`: setup and hold WNS >= 0, timed paths exist, every connected driver annotated, our cells on reported paths with no violation |
| `sta_<path>` | one per `STA_PATHS` line of `block.env` (dblock: `iin_q`, `d_setup`, `d_hold`): the `report_checks` section holds a met path, none violated, and matches every regex (e.g. start clocked by `push`, `library setup time`) |
| `sta_drv` | no max slew / capacitance / fanout violators (Liberty limits) |
| `d_lvs` | a reference copy with two pins of one of our cells swapped (`DMG_CELL`, `DMG_PINS`: block A0/A1 of a mux, dblock D/EN_B of a flip-flop) FAILS the same LVS |
| `d_sta` | (with `STA_PATHS`, `DMG_SDC`) `6_final.sdc` without the statements matching `DMG_SDC` (dblock: the `push` clock): STA finishes and every `sta_<path>` check FAILS |
| `d_drc` | a copy of `6_final.gds` with a 0.10 um met1 square FAILS Magic and KLayout (two lines) |

Details: `OUTDIR/checks/`, ORFS work `OUTDIR/orfs/`, die/core size, instance counts and
per-stage times in `OUTDIR/summary.txt`.

## The block (`block/`)
`cf_block.v`: kit DFFs (synthesised `always` blocks) feed our muxes (mux2_1/2/4 A0/A1 from
two registers, mux2i_1/2/4 crosswise), the mux outputs feed kit logic and output registers,
and the nine tri-state cells drive a 9-bit bidirectional port `pio` that is read back into
a register. Clock `core_clock` 10 ns on `clk`, I/O delays 2 ns, 10 fF output load, one corner
(tt, the platform's OpenRCX rules), no derate: the values `spec/blocks.toml` states, which stage
`blocksdc` (`sdc_check.py`) compares with `cf_block.sdc` (read by tclsh with every SDC command
recorded: a constraint the spec does not state fails too), the platform's `LIB_FILES` and
`RCX_RULES`, block.sh's kit Liberty, our Liberty as `config.mk` and the check pass it, and our Tcl
(no `set_timing_derate`) and no SDC design-rule limit (`set_max_transition` and the like: the Liberty's apply); planted copies (the clock at 1000 ns with no I/O budget and no load; the
clock at 10.1 ns; I/O 2.1 ns; load 10.1 fF; another waveform; a derate; a `set_max_transition`; a `set_max_delay`; a
second clock; the spec's corner or RC changed) are each caught naming what differs. `config.mk`: `DONT_USE_CELLS += cf__*` (our cells have footprints of their
own, so `MATCH_CELL_FOOTPRINT` never swaps them), `CORE_UTILIZATION 30`, no `set_dont_touch`.

To add a cell (e.g. `cf__mux4_1`): once it is in the Liberty, `cells` FAILs until
`cf_block.v` instantiates it; give it a `cells/mux/<cell>.spice`.

In `make check` (stages `block` and `dblock`, `build/check/<name>/results.txt`) block.sh's lines
are copied and one more checks that all damaged-copy lines passed (3 for block, 4 for dblock).

## The double-height block (`dblock/`)
`cf_dblock.v`: four `cf__cmpffe_1` with I_IN from ports `i_in[3:0]` (the ideal current source is
outside the block), D from kit flip-flops (`rd <= d ^ q`), EN_B from a kit inverter, Q into kit
XORs and kit flip-flops; one `cf__cmbias_1` drives all four VBIAS. `cf_dblock.sdc`: `core_clock`
10 ns on `clk`, and the pushes as clock `push` on `i_in[*]`, same period, half a period later
(waveform {5 15}; both in `spec/blocks.toml`, compared by stage `blocksdc`): the D/EN_B setup and hold against the push and I_IN -> Q -> kit logic -> kit
flip-flop are timed between related clocks. What it took (`config.mk` hooks):
* `place_ours.tcl` (PRE_TAPCELL): the kit tap pattern (`tapcell -distance 14`, checkerboard)
  leaves at most 29 free sites in a pair of unithd rows; `cf__cmpffe_1` is 41 sites, and
  detailed placement failed on all four (DPL-0036). Placed FIRM on `cf_dbl` rows before
  tapcell, which then leaves their area free; they tie their own well and substrate, and Magic
  drc(full) (LU rules) is clean on the routed block.
* `pre_pdn.tcl` / `post_pdn.tcl`: the `cf_dbl` rows out of pdngen and back. pdngen assumes a
  row's bottom and top rails differ; on a VGND-VPWR-VGND row it drew VDD rails on VGND lines
  (a short, PSM-0069). `pre_pdn.tcl` saves and destroys the `cf_dbl` rows, `post_pdn.tcl`
  recreates them as they were; the unithd rows under them carry the same rails.
* `floorplan.tcl` (POST_FLOORPLAN): `set_dont_touch` on the I_IN and VBIAS nets: no kit buffer
  may drive a current input or load the bias. `CTS_ARGS ... -clk_nets clk`: the clock tree of
  `clk` only (`i_in[*]` are clocks for STA, not nets to buffer).

## Pitfalls met
* DRT-0073 "No access point": a pin's li1 boxed in by other nets' met1, or OBS of the pin's
  own net beside the pin shape (TritonRoute treats OBS as another net). The cells now keep an
  on-track mcon+via1 place free over every pin, and a pin is its net's li1 plus its own met1
  at that place (cells/mux/DESIGN.md, "Pin access"). Off-track access places gave 2 stubborn met1 shorts.
* ORFS's Makefile run under an outer `make -j` (jobserver in MAKEFLAGS) races
  ("No rule to make target ...2_1_floorplan.sdc"): block.sh clears MAKEFLAGS for it.
* Two tri-state cells on one internal net do not survive ORFS: Yosys `check -assert` (ORFS
  synthesis) counts each output cell port as a driver ("multiple conflicting drivers");
  hiding them in wrappers with an `inout` port passes synthesis, but OpenROAD's
  `eliminate_dead_logic` (start of floorplan) keeps only a net's first driver and silently
  deletes the others ("Removed 2 unused instances"). Hence one driver per tri-state net,
  on a bidirectional port.
* OpenSTA's `get_nets -of_objects` on an unconnected pin returns the string `NULL`, not
  an empty list. The CTS dummy load (`clkload0/Y`) is such a pin: it is "unannotated" in
  `report_parasitic_annotation` and is not a SPEF gap.
* ORFS's congestion line is `Total ... <pct>%  H / V / total`: parse all three overflow
  numbers, not just the last field.
