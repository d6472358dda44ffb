# The kit set

The generator must draw ordinary cells. This folder holds one `crossfinger cell` spec per basic
cell of the kit's `sky130_fd_sc_hd` library, and beside each a reference netlist written from the circuit:
INV x1, x2, x4, x8, NAND2 x1, x2, NOR2 x1, x2, NAND3 x1, NOR3 x1, A21OI x1, O21AI x1, A22OI x1,
O22AI x1, EINVP x1, EINVN x1 and MUX2I x1 (in transmission-gate form).

Names: `cft__<function>_<drive>` (`cft__` = crossfinger test); the kit counterpart is
`sky130_fd_sc_hd__<function>_<drive>`. A spec's file is `<cell>.cell`, its netlist `<cell>.spice`.

`make check` builds the folder as one set (`crossfinger cellset tests/cases/kitset --out
build/kitset`: every cell that composes and routes, `routes.txt`, `failed.txt`) and judges it in
stage `kitset` (`flow/kitset.py`); the table is `reports/kitset.md`.

## Circuits and device sizes

Each cell has the function and the device sizes of the kit cell of the same name, read from the
kit's SPICE netlist (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`):
N 0.65 um and P 1.0 um (L 0.15 um) except the O21AI's B1 P at 0.7 um, the EINVP's TE inverter
(N 0.42, P 0.42) and the EINVN's TE_B inverter (N 0.42, P 0.64). A device the kit lists as
several fingers (x2, x4, x8) is one gate column per finger. The MUX2I is drawn in
transmission-gate form (8 devices: an S inverter to SB, two transmission gates onto M, an
inverter from M to Y), every device at the kit mux2i_1's N 0.65 and P 1.0.

The netlists are written from the circuit, not extracted or derived from a layout: `.subckt <cell> <pins in
the spec's order> VGND VNB VPB VPWR`, one `sky130_fd_pr__nfet_01v8` or
`sky130_fd_pr__pfet_01v8_hvt` line a finger, `w=` and `l=` in um, as `cells/mux/*.spice`. LVS of a
built cell compares its extraction with this netlist.

Rows read as `crossfinger cell` rows (`src/compose/mod.rs`). `@W` opening a strip, or standing
before a gate, gives the gates after it their own device width W um in that row: the EINVP's and
EINVN's inverters beside their stacks, and the O21AI's B1 P, each on one diffusion with a width
step, as the kit draws them.

## Targets

- Each cell composes and routes (`kitset <cell> routes`).
- Each cell that routes is no wider, in 0.46 um sites, than the kit's cell of the same name
  (its LEF SIZE; `kitset <cell> width`).
- Each circuit netlist has the ports of the kit cell and, per device type, the kit cell's set of
  W and L (`kitset <cell> sizes`).
- Each cell that routes is clean in Magic drc(full) and the kit's KLayout deck between kit taps
  and in an abutment array, matches its circuit netlist in LVS and survives the `.mag` round trip,
  as the library's cells.

A cell that does not route, or is wider than the kit's, is a row of `OPEN.md` with its measured
value; a row whose cell now routes, or is no longer wider, fails the check. Sign-off results are
never rows: a built cell must pass them. The signal met1 area (rails excluded) is reported beside
the kit's, not judged.

## The probe

The stage's damaged copies of LVS and DRC need a cell that routes whatever the composer draws:
`cf__test_inv` (`tests/cases/inv.cell`, N and P 0.42 um), with its circuit netlist in
`probe/cf__test_inv.spice`. Its netlist with the P device's W 1.01 % up is caught by LVS (netgen
passes a W within 1 % of the two values' mean, so 1.00 % up passes: the control); a li1 rect
grown to 5 nm under li.3 is caught by Magic and the KLayout deck between taps, and one grown to
exactly li.3 by neither (the control).
