# Block-level check in OpenROAD-flow-scripts (`block.sh`)

`flow/openroad/block.sh [OUTDIR]` (default `build/block`) runs ORFS (`sky130hd`, our LEF,
tt Liberty and `build/cells/library.gds` as `ADDITIONAL_*`) on `block/cf_block.v`, then
signs the result off. One line per check in `OUTDIR/results.txt`:
`PASS|FAIL block <check> <detail>`. Exit 0 whenever it ran (count the FAIL lines), 2 if a
tool or input is missing. A check whose input was not produced is `FAIL ... not run`.

| check | what PASS needs |
|---|---|
| `orfs` | synth, floorplan, place, cts, route, finish all exit 0; fresh `6_final.{gds,odb,v,spef,sdc}` |
| `cells` | every cell of our tt Liberty has an instance in `6_final.v` (else the synthesised netlist) |
| `route_drc` | `5_1_grt.log` congestion table overflow 0; `5_2_route.log` "Complete detail routing" and last "Number of violations = 0"; `5_route_drc.rpt` has no violation |
| `antenna` | `check_antennas` on `6_final.odb`: 0 net and 0 pin violations |
| `magic_drc` | `flow/magic/drc.sh` (drc(full), tech verified sky130A, `drc listall why` boxes) = 0 |
| `klayout_drc` | `flow/klayout/drc.sh` (kit deck, feol/beol/offgrid, absolute report) = 0 items |
| `lvs` | Magic extraction (`flow/magic/extract.sh`) vs `write_verilog -include_pwr_gnd` of `6_final.odb` + kit `sky130_fd_sc_hd.spice` + `cells/mux/<cell>.spice`, netgen (`block/lvs.tcl`), verdict by `flow/netgen/lvs_check.py` |
| `sta` | OpenSTA, kit tt + our tt Liberty, `6_final.v`, `6_final.sdc` + propagated clock, `6_final.spef`: setup and hold WNS >= 0, timed paths exist, every connected driver annotated, our cells on reported paths with no violation |
| `sta_drv` | no max slew / capacitance / fanout violators (Liberty limits) |
| `d_lvs` | a reference copy with A0/A1 of one of our muxes swapped FAILS the same LVS |
| `d_drc` | a copy of `6_final.gds` with a 0.10 um met1 square FAILS Magic and KLayout (two lines) |

Details: `OUTDIR/checks/`, ORFS work `OUTDIR/orfs/`, die/core size, instance counts and
per-stage times in `OUTDIR/summary.txt`.

## The block (`block/`)
`cf_block.v`: kit DFFs (synthesised `always` blocks) feed our muxes (mux2_1/2/4 A0/A1 from
two registers, mux2i_1/2/4 crosswise), the mux outputs feed kit logic and output registers,
and the nine tri-state cells drive a 9-bit bidirectional port `pio` that is read back into
a register. Clock `core_clock` 10 ns on `clk`, I/O delays 2 ns, 10 fF output load
(`cf_block.sdc`). `config.mk`: `DONT_USE_CELLS += cf__*` (our cells have footprints of their
own, so `MATCH_CELL_FOOTPRINT` never swaps them), `CORE_UTILIZATION 30`, no `set_dont_touch`.

To add a cell (e.g. `cf__mux4_1`): once it is in the Liberty, `cells` FAILs until
`cf_block.v` instantiates it; give it a `cells/mux/<cell>.spice`.

In `make check` (stage `block`, `build/check/block/results.txt`) block.sh's lines are copied and
one more checks that all three damaged-copy lines passed.

## Pitfalls met
* DRT-0073 "No access point": a pin's li1 boxed in by other nets' met1, or OBS of the pin's
  own net beside the pin shape (TritonRoute treats OBS as another net). The cells now keep an
  on-track mcon+via1 place free over every pin, and a pin is its net's whole li1/met1
  (cells/mux/DESIGN.md, "Pin access"). Off-track access places gave 2 stubborn met1 shorts.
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
