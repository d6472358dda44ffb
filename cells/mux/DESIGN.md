# Mux family and tri-state cells: design notes

All numbers below were measured with the commands given; widths are in 0.46 um sites.

## Sizing
Every device is L = 0.15 um (`nfet_01v8`, `pfet_01v8_hvt`) and every N device W = 0.42 um; the P
devices are 0.42 um in the MUX2, MUX2I and MUX4 cells and wider in the tri-states (their P stacks
drive the output through two devices in series). Drives 2 and 4 add output fingers. Per cell, as
the schematics `cells/mux/<cell>.spice` hold them (stage `notes` compares this table with them):

| cell | N W um | P W um |
|---|---|---|
| cf__mux2_1, cf__mux2_2, cf__mux2_4 | 0.42 | 0.42 |
| cf__mux2i_1, cf__mux2i_2, cf__mux2i_4 | 0.42 | 0.42 |
| cf__mux4_1, cf__mux4_2 | 0.42 | 0.42 |
| cf__einvp_1, cf__einvp_2, cf__einvn_1, cf__einvn_2, cf__ebufn_1, cf__ebufn_2 | 0.42 | 0.65 |
| cf__einvp_4 | 0.42 | 0.58 |
| cf__einvn_4, cf__ebufn_4 | 0.42 | 0.55 |

 The single-height template (2.72 um) puts N gate contacts and P gate contacts in
two rows between the diffusions; with Wn + Wp up to about 1.08 um the rows fit (the composer
refuses more, naming `poly.2`). 0.42/0.42 leaves a free li1 track between the rows, which the
router needs: with Wp = 0.65 no plan of MUX2I routed.

## Why the output node of a transmission-gate pair is wide (`M+`)
Two transmission gates selected by S/SB need, in two routing layers, three nets to cross where
the gates meet: the two data inputs (or S and SB) and the shared output M. Tried for MUX2I in
7 sites (`crossfinger search --only ...`, plans v1..v8 of the blocks "SB [S] VGND [M] Y" and
"A0 [SB] M [S] A1", mirrored and split-gate forms, either order and orientation): none routed
(the negotiated router kept 19 to 60 conflicts). Making M's region wide enough for li1 to pass
between the gate pads (pad, li.3, strip, li.3, pad: 0.69 um instead of 0.28 um) lets M join
its N and P regions directly; then MUX2I routes in 8 sites, the kit's width.

## Widths (from `crossfinger cells`, `reports/compare.md`)
| cell | ours | kit | note |
|---|---|---|---|
| mux2i_1 | 8 | 8 | |
| mux2i_2 | 8 | 11 | |
| mux2i_4 | 10 | 18 | |
| mux2_1 | 9 | 9 | was 10: two strips (S inverter + buffer, gates); M -> MB has two fingers |
| mux2_2 | 9 | 9 | was 11 |
| mux2_4 | 11 | 12 | was 13 |
| einvp_1 | 5 | 5 | |
| einvn_1 | 5 | 5 | |
| ebufn_1 | 7 | 8 | |

### MUX2 in one strip
MUX2 used to have three strips (S inverter, gates, buffer M -> MB -> X) and was 10, 11 and 13
sites wide. The S inverter cannot share a diffusion with the transmission gates (their ends
carry A0/A1), but it can share a rail with the buffer if the buffer's two inverters do not sit
on the same rail: one strip "SB [S] VGND [MB] X [MB] VGND [M] MB" (S inverter and the first
output finger on one rail, the second output finger and M -> MB on the other; drive 4 adds
two X fingers and one rail). With five diffusion regions for four devices this is the only
such strip. Drive 1 has one output finger, so M -> MB takes the two fingers instead:
"SB [S] VGND [M] MB [M] VGND [MB] X" (one more device than before, the schematic has `XNm1`,
`XPm1`).

Measured (`crossfinger cell` on spec files, every plan of the two blocks, every
`CF_ACCESS` choice 0..2 of A0, A1, S, X; 81 x 4 runs per cell):
* drive 2, 9 sites: 9 of 324 route, all with the strip reversed (`[-1, 2]` and `[-1, -2]`);
  plan `[-1, 2]` with S and X on their second shape routes in 110 ms.
* drive 1, 9 sites: 12 of 324 route; `[-1, 2]` with A0 and S on their second shape.
  The other drive-1 form, three strips "SB [S] VGND [M] MB" + "VGND [MB] X" + gates,
  composes to 10 sites (routes as `[2, 1, -3]`), so it is no gain.
* drive 4, 11 sites: 13 of 324 route; `[-1, 2]` with A0 on its second shape. The form with
  M -> MB at the S inverter's rail ("SB [S] VGND [M] MB [M] VGND [MB] X ...") is 12 sites.
* Plans `[1, 2]` and `[1, -2]` (strip not reversed) did not route for any access choice
  (A1 or SB could not reach a terminal, or 54-68 conflicts left).

## MUX4
Five blocks: the S0 inverter, three transmission-gate pairs (A0/A1 -> M0 and
A2/A3 -> M1 on S0, M0/M1 -> M on S1), and the S1 inverter with the buffer M -> MB -> X in one
strip (`sel_buf`, as MUX2). Plan `[-5, 4, -2, -1, -3]`: S1 inverter + buffer, pair M0/M1,
pair A0/A1, S0 inverter, pair A2/A3; 0.4 um of extra room before strip 2 (plan order, from 0),
`Family::room`. 20 sites at both drives (was 21 and 22, six blocks).

How it was found (`crossfinger search --only ... --plans ... --room`, conflicts left by the
router):
* Without room the five blocks compose to 20 sites with about 0.45 um to spare (room 0.4 um
  stays at 20 sites, 0.5 um makes 21), so 19 sites cannot hold them.
* 128 plans at 20 sites, no room: the S0 inverter between the two first-level pairs and the
  buffer strip beside the M0/M1 pair, both orders and all orientations. None routed; best
  21 conflicts (`[-2, -1, 3, -4, -5]`), then 22 (`[-5, 4, -2, ±1, ±3]`).
* The best 12 plans with room 0.2 um before two of strips 1-4 (6 choices) or 0.4 um before
  one (4 choices): only `[-5, 4, -2, -1, -3]`, `[-5, 4, -2, -1, 3]` and `[-5, 4, -2, 1, -3]`
  route, with room {2,3}, {2,4} or {2: 0.4}; with {1,2} they keep 19 conflicts, others 22+.
  The same plans and rooms route at drive 1.
* Both select inverters and the buffer in one strip, "S0B [S0] VGND [M] MB [M] VGND [MB] X
  [MB] VGND [S1] S1B" (six devices, no diffusion break), with the three pairs: 19 sites
  (about 0.1 um to spare). All 192 plans of the four blocks, no room: none routed, best 168
  conflicts (S0/S0B and S1/S1B run from the strip's two ends across the cell, as in the old
  five-block MUX4).
* The kit's 18 sites (8.28 um) is below the about 8.75 um of content of three transmission-gate
  pairs, two select inverters and the buffer at W = 0.42 um; reaching it needs a different
  circuit, not another plan.
* The different circuit, tried: the first level as two inverting clocked-inverter
  muxes in one strip with the S0 inverter, "S0B [S0] VGND [A0] ~ [S0B] M0 [S0] ~ [A1] VGND [A2]
  ~ [S0B] M1 [S0] ~ [A3] VGND" (P row with A0/A1 and A2/A3 crossed so that the select columns
  are shared), the second-level pair on S1 (M0/M1 -> MX), and "S1B [S1] VGND [MX] X [MX] VGND"
  (X = !MX, two output fingers): 28 devices, the structure of the kit's mux4_2. Composed
  unrouted (`CF_NOROUTE=1 crossfinger cell SPEC`): 19 sites at drive 2 (the P row with the
  select columns crossed instead: 19 too); with one output finger 18. Routed
  (`crossfinger search` on a pending family of the three blocks): all 24 composable plans at
  19 sites fail, best 101 conflicts (S0B, `[1, 2, 3]`), most 180-930 (M0/M1 from the strip's
  middle to the pair). So at W = 0.42 um on our template drive 2 stays at 20 sites, two above
  the kit's 18.

Tried before (six blocks: the S1 inverter as its own strip, the buffer "MB [M] VGND [MB] X";
`crossfinger search --only cf__mux4_1 ...`, conflicts left by the router):
* Five blocks, both select inverters in one strip (the old plan): 16 plans at 19 sites and 8
  with uniform gaps, none routed (170 to 590); 60 plans at `--gap 0.23` (21-22 sites): best
  286. Router debug (`CF_ROUTE_DEBUG=1`) showed S1/S1B and S0/S0B fighting over the whole
  width: every select net ran from the inverter strip at one end to gates across the cell.
* Six blocks, each inverter beside the gates it drives, order 3,1,4,5,2,6, all 64
  orientations at gap 0 (20 sites): best 37. Orders 3,1,4,2,5,6: best 21; 3,5,4,1,2,6: 446.
* `--gap 0.23` (22 sites): plans [-3,1,4,-5,+-2,6] route. `--gap 0.09`, `0.15` (21 sites):
  none (best 39-42).
* Room 0.23 um before three of the five strip boundaries (21 sites), 6 candidate plans, all
  10 choices: only {2,3,4} and {2,3,5} route, both with plan [3,1,4,5,2,6].
* 20 sites (at most about 0.3 um of room in all): room {2:0.16,3:0.16}, {2:0.1,3:0.1,4:0.1},
  {2:0.1,3:0.1,5:0.1}, {3:0.16,4:0.16}, {2:0.16,5:0.16}, {2:0.32}, {3:0.32} on 6 plans: none
  (best 21 conflicts).

| cell | ours | kit |
|---|---|---|
| mux4_1 | 20 (9.2 um), was 21 | 21 (9.66 um) |
| mux4_2 | 20 (9.2 um), was 22 | 18 (8.28 um) |

The kit's mux4_2 is narrower than its mux4_1. Ours has the same plan at both drives: drive 1
gives M -> MB two fingers where drive 2 has two output fingers (schematic `XNb1`, `XPb1`).

Characterising MUX4 (six inputs, 15 worst states of 64) was the tail of every Liberty corner;
see "Characterisation: cost and accuracy" below for how the work is now split.

## Tri-state cells
EINVP/EINVN are one strip: the enable inverter shares its rail with the enable device of the
stack; the stack's middle node is uncontacted (`~`); the data device sits next to Z.

### Rise delay: cause and fix
The rise was 3x the kit's (einvp_1 A->Z 305 ps vs 96 ps, `reports/compare.md`). Measured with
a bench of our own on the Magic-extracted cells (`flow/magic/cap.sh`, caps, tt 27 C 1.8 V, A a
linear ramp of 0.0833 ns = 0.05 ns 20-80 %, 5 fF on Z, enable held on; A 50 % -> Z 50 %), which
reproduces the Liberty's 305/83 ps for the old einvp_1. Two causes, both measured:
* **Weak P stack.** Two 0.42 um hvt P in series: 56 uA on-current each (0.13 mA/um at
  |Vgs| = |Vds| = 1.8 V, the same per um at 0.42, 0.55, 0.65 and 1.0 um: no narrow-width
  penalty, just little width), against 185 uA for a 0.42 um nfet. The kit's einvp_1 uses 1.0 um
  P and 0.65 um N. Schematic only (no parasitics), einvp_1 rise: Wp 0.42 272 ps, 0.65 187,
  0.84 154, 1.0 137 ps (the kit's schematic: 117 ps); widening the enable inverter's P alone:
  no change; pfet_01v8 (svt) in the stack at 0.42: 206 ps.
* **Which device is next to Z.** With the data device on the rail side and the enable device
  next to Z (the old order), the uncontacted middle node swings with every data edge and its
  diffusion must be charged through the stack; with the enable device on the rail side (always
  on while enabled) the middle node stays at the rail and only Z moves. Extracted einvp_1 at
  Wp 0.65: enable next to Z 211/89 ps, data next to Z 175/78 ps (rise/fall). In the schematic
  without diffusion caps the order is worth only 272 -> 259 ps at 0.42: the parasitics are
  most of it. EINVP has one enabled state, so there is no worst-state choice involved.

Fix: the data device next to Z in every stack (all nine cells), and Wp 0.65 um (Wn 0.42)
where the cell routes at its old width. At 0.65 einvp_4 and einvn_4 do not route at 11 sites
(tried 0.57-0.65, either order, each pin's access shape 1-3, plan mirrored); einvp_4 routes at
0.58 and einvn_4 at 0.55 in the new order, and ebufn_4 is drawn at 0.55 with TE_B on its second
access shape (the table in Sizing, from the schematics). Every cell keeps its width (sites
5/5/7, 7/7/9, 11/11/13).

| cell | rise before | rise after | fall before | fall after | kit rise/fall (Liberty) |
|---|---|---|---|---|---|
| cf__einvp_1 | 305 | 175 | 84 | 78 | 96/49 |
| cf__einvn_1 | 305 | 175 | 86 | 78 | 96/48 |
| cf__ebufn_1 | 331 | 205 | 170 | 146 | 140/125 |
| cf__einvp_2 | 212 | 111 | 61 | 54 | 63/38 |
| cf__einvn_2 | 208 | 112 | 64 | 54 | 65/36 |
| cf__ebufn_2 | 249 | 154 | 187 | 148 | 120/129 |
| cf__einvp_4 (Wp 0.58) | 164 | 89 | 49 | 43 | 47/27 |
| cf__einvn_4 (Wp 0.55) | 161 | 94 | 55 | 43 | 47/28 |
| cf__ebufn_4 | 224 | 150 | 241 | 186 | 104/129 |

(ps, our bench; EBUFN's rise is A rising.)
The rise is still 1.5-2x the kit's: the kit's P are 1.0 um (einvp_1) where our template's rows
allow Wn + Wp of about 1.08 um at these widths. Commands:
```sh
target/release/crossfinger cells --out build/cells   # or make cells
grep -E 'einv|ebuf' build/cells/cells.txt > build/tri_cells.txt
flow/magic/cap.sh build/cells/array.gds build/tri_cells.txt build/tri/capF
flow/spice/tri_rise.py build/tri/capF/*.cap.spice   # one ngspice run (EBUFN read as non-inverting)
```
The bench (`flow/spice/tri_rise.py`): per netlist one instance (subckt renamed, ports from its
`.subckt` line; A -> `pulse(0 1.8 1n 0.0833n 0.0833n 2n 4n)`, TE = 1.8, TE_B = 0, 5 fF on Z),
`.lib .../combined/sky130.lib.spice tt`, `.tran 1p 6n`, `meas tran ... trig v(a) val=0.9 rise=1
targ v(z) val=0.9 cross=1` (and `fall=1`/`cross=2`).

### Three-state disable arcs: what the Liberty says
Measured: a released output with the characterisation's 200 kOhm pull moves with the pull's RC,
not the cell's: the 20-80 % "transition" was 1.39 R C, up to 18.28 ns (tt) and 18.30 ns (ss)
at the largest load (0.065 pF), and OpenSTA carried that slew downstream into slew violations.
That number describes the test bench, not the cell. The kit's `sky130_fd_sc_hd__ebufn_1`
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`) writes its
`three_state_disable` `rise_transition` and `fall_transition` as `scalar` 0 and keeps
`cell_rise`/`cell_fall` as tables (the time the driver lets go). We do the same
(`src/emit/liberty.rs`): the disable transition is a scalar 0 (the net's next slope belongs to
whatever drives it next: another driver's enable arc, or a keeper), and the disable delay stays
our measured table (input 50 % to a 20 % of VDD change from the driven level, with the pull;
max 2.73 ns tt, 2.62 ns ss at 0.065 pF, conservative against the kit's load-independent ~0.1 ns).

Found on the way: the enable arcs of EINVN and EBUFN were written as all-zero tables (the
enable edge of a disable job was never measured: a `kind != Disable` guard in
`src/charz/mod.rs` `measures`). Fixed; e.g. the largest enable delay is now 3.23 ns tt.
`reports/datasheet.md`'s check fails on any zero delay (it catches the old Liberty).

### Tri-state enable arcs, senses, max_capacitance, energy and leakage conventions
Stated in every single-height Liberty's header comment too (`src/emit/liberty.rs`).

* **Enable from a settled rail.** A job that both released and re-enabled the output (the pin
  rising at t1, falling a window later) fired the second edge two RC of the load after the
  first, with the output still on its way to its pull rail (the pull's time constant is 200
  kOhm times the load and the output's own capacitance), so the
  active-low enable arcs (EINVN, EBUFN: enable is TE_B's second, falling edge) read fast; EINVP
  (enable on the first edge, from the operating point) was exact. Each edge of a tri-state job
  is now its own transient from the operating point, where the released output sits at its pull
  rail (`src/charz/mod.rs` `deck`). Enable delays against the Liberty before
  (`python3 flow/spice/libdiff.py OLD NEW`, and per table): ebufn_4 TE_B enable cell_rise at
  the smallest load (2 fF), slew 0.01-1.5 ns, 1.034-1.190 times longer at tt (0.0592 -> 0.0704
  ns at 0.01 ns), 1.031-1.214 at ss; einvn_4 1.035-1.176 (tt); ebufn_1 1.017-1.043 (tt);
  EINVP within 0.3 ps (the gmin change below).
* **Three-state senses**, as the kit's `sky130_fd_sc_hd__einvp/einvn/ebufn` write them: an
  enable or disable arc is positive_unate when the pin's rising edge causes it, negative_unate
  when its falling edge does (EINVP: enable positive, disable negative; EINVN and EBUFN the
  other way round). Before, the 18 three-state arcs of a corner carried no timing_sense.
* **max_capacitance** of an output, per corner: the load at which its worst output
  transition (any driven arc, any input slew of the tables; a released output's is not the
  cell's) reaches default_max_transition (1.5 ns), linear in load between the two table loads
  around it; the largest table load when it is not reached. Before it was the largest table
  load, where the worst transition (the last load column of every driven arc's transition
  tables in the Liberty before) was 1.65-2.68 ns at tt (mux2_4 to ebufn_4), 2.60-4.09 ns at ss,
  1.23-1.92 ns at ff. Now (pF, x1 /
  x2 / x4): einvp tt 0.0380 / 0.0839 / 0.153, ss 0.0231 / 0.0541 / 0.0984; mux2 tt 0.0586 /
  0.118 / 0.236, ss 0.0369 / 0.0742 / 0.148; at ff the muxes stay below 1.5 ns up to the
  largest load (0.065 pF x drive).
* **Internal energy**: the supply's energy over the output edge, less the leakage over that
  time, less C V^2 / 2 of the load on either edge: the kit's convention (its inv_1 fall_power at
  0.181 pF is -0.294 pJ = -C V^2 / 2) and the double-height flip-flop's. Before, the single-height
  Liberty took C V^2 off a rising output and nothing off a falling one; the sum of the two edges
  is the same, so `reports/compare.md`'s energy (averaged over rise and fall) is unchanged for our
  cells. compare.md now reads the kit's tri-state energy from its data (A) arc, as ours: einvp_1
  3.3 fJ, einvp_4 7.9 fJ at tt (it read the TE/TE_B pin's power group before).
* **Leakage and gmin**: ngspice puts gmin (1e-12 S by default) across every junction, and that
  made up most of each leakage number. With `option gmin=1e-15` (`charz::GMIN`) every run
  converges and the leakage is within 0.5 % of 1e-18 S's (the screening deck of each cell with
  the option added, `ngspice -b`, the mean of its `L` lines, nW): einvp_1 tt 0.00782 ->
  0.00199 (1e-18: 0.00198), ss 0.00971 -> 0.00487; mux4_1 tt 0.0597 -> 0.0241, ss 0.0504 ->
  0.0223. Over the library the cell leakage fell 2.3-4.7x at tt, 1.9-2.7x at ss, 1.7-3.3x at ff.
  At ss (100 C, 1.6 V) EINVP/EINVN/EBUFN now leak more than at tt (einvp_1 0.00487 against
  0.00199 nW); the MUX2/MUX2I/MUX4 still read 0.87 times their tt leakage (mux2_1 0.0121
  against 0.0139 nW), and both are far below the kit's Liberty at ss (mux2_1 6.13 nW): the same
  deck at .temp 25 / 100 / 150 gives einvp_1 at ss 4.2e-6 / 0.0035 / 0.128 nW, so the models do
  follow temperature; what the kit's ss leakage includes that ours does not is open.
* **Leakage with every output open**: the leakage operating points kept the tables' 1 TOhm from
  each output to its pull source, so a state whose output is driven high read VDD^2 / 1 TOhm
  more (3.24 pW at tt): ebufn_1 `A*!TE_B` 0.005946 nW against its own 0.002696 nW (2.2x), 113
  of 229 states more than 3 % off at tt (`flow/spice/libdiff.py` against the Liberty before).
  Now each output's resistor is open (`charz::OPEN_OHM`, 1e30 Ohm) in a leakage run of its own,
  at gmin 1e-18 S (`charz::LEAK_GMIN`) from the 1e-15 S solution, reltol 1e-3 and abstol 1 fA:
  a released tri-state output then floats where the cell alone puts it, and at 1e-15 S its
  leakage was mostly gmin's (einvp_2 at ff, TE low: 17 fW at 1e-15 S, 4 fW at 1e-18 S). ngspice
  found no 1e-18 S point started from nothing for released states (ebufn_4 and einvp_2 at ff),
  nor one from the 1e-15 S point at the tables' reltol 5e-4; a leakage run in which ngspice
  falls back to its transient from nothing ("Transient op started": -91.6 nW in ebufn_4 at ff)
  stops the characterisation naming the cell. Measured against the verifier (stage
  `libverify`, `flow/verify/README.md`): every leakage state within 0.2 % at tt and ss and
  3.4 % at ff.
* **Internal energy of one state**: each entry is the energy of the input state whose delay
  the arc's table holds at that entry (the worst), not the largest energy of the states run
  there (the MUX4's S0 arcs held an energy up to 6 % under another state's).

## Driven delay
A cell is worth its place when it is no slower than the kit's in a real net: the kit's
`sky130_fd_sc_hd__buf_1` driving the input (0.05 ns slew at the buffer's input), 5 fF on the
output, delay from the buffer's input to the cell's output, worst over the data arcs, their
sensitising states and both edges, both cells Magic-extracted. Target: within 5 % of the kit's
cell of the same name (`<= 1.05 x`); a cell past it is a row of `OPEN.md`. The delay at 5 fF alone
(`reports/compare.md`) leaves out what an input costs its driver: our transmission-gate inputs
load it 2-7x more than the kit's (`reports/driven.md`, input capacitance column). Measured at tt
(`make build/check/driven/results.txt`, table in `reports/driven.md`): the MUX2 and MUX4 are
0.74-0.91x the kit's, mux2i_2/_4 0.95/0.77x, ebufn_2 1.00x; mux2i_1 1.08x and the tri-states
einvp/einvn 1.07-1.16x, ebufn_1/_4 1.13/1.16x miss it (their P devices are 0.42-0.65 um where the
kit's output stages are 1.0 um).

## In-cell routing: li1 first
The kit's MUX2 and tri-state cells carry no signal met1 (`sky130_fd_sc_hd__mux2_1`, `einvp_*`,
`einvn_*`); ours spent 3-18 % of their area on it, met1 a block router then cannot use. The
router (`src/route/mod.rs`) now prices met1 as a last resort: at `LI1_FIRST` prices an mcon
costs 1.7 um of li1 and a met1 step four times li1, so two mcons outweigh any li1 detour shorter
than 3.4 um. Its negotiation alone does not settle every cell (mux4, the CMPFFE): the nets are
negotiated first at the router's old prices (`EITHER`: met1 twice li1, a 0.68 um mcon), then at
`LI1_FIRST` prices for at most 12 rounds; each result has every net rerouted alone at
`LI1_FIRST` prices among the others' wires (`improve`), and the cheaper is kept. What is left
on met1 is mostly where li1 cannot pass: a gate-pad bar or an `M+` strip across the cell, a
contact strip boxed in by its neighbours.

Why `net Y cannot reach its li1 terminal` (`tests/cases/nor2_042.cell` and the other 0.42/0.42
um specs there): the output's N-side contact strip sits between two VGND strips, under a gate
pad and over the VGND rail, so it leaves on met1 or not at all; an mcon pad long in y (m1.5
above and below, 0.29 um) does not fit between the rail's met1 and the place kept over the gate
pad (m1.2 from each: 10 nm short), and the router only had that one. Its mcon pads now go either
way round (`Res::ViaX`, long in x), at `EITHER` prices only where long in y does not fit (the
old negotiation unchanged elsewhere). A square sharing a whole side with a terminal lands on it
from any side, as before. `cargo test`: `a_boxed_in_strip_is_left_through_a_pad_long_in_x`,
`a_terminal_is_left_through_whichever_side_is_free`, `a_net_that_can_close_on_li1_uses_no_met1`,
`boxed_in_strips_at_042_route` (NOR2, NAND2, NOR3, O21AI, O22AI, A22OI broken in two, NAND2
and NOR2 with two fingers, `VGND [A] Y [A] VGND`, `Y [A] VGND [A] Y`). A22OI in 5 sites
(`a22oi_042.cell`) still does not route: its terminals are reached, its negotiation does not
settle.

Signal met1 (the union of met1 in the LEF's signal pins and OBS, rails excluded; `crossfinger
cells --out DIR`, then DIR/crossfinger_sky130.lef), width, route time and rounds, each cell
built alone (`crossfinger cells --only CELL --out DIR`; before: the router as it was):

| cell | width (sites) before/after | signal met1 um2 before | after | change | route ms before | after | rounds before | after |
|---|---|---|---|---|---|---|---|---|
| cf__mux2i_1 | 8/8 | 1.752 | 1.677 | -4.3 % | 72 | 476 | 1 | 12 |
| cf__mux2_1 | 9/9 | 1.762 | 1.700 | -3.5 % | 82 | 212 | 1 | 3 |
| cf__mux2i_2 | 8/8 | 1.461 | 1.450 | -0.8 % | 234 | 357 | 4 | 8 |
| cf__mux2_2 | 9/9 | 1.937 | 1.872 | -3.4 % | 85 | 213 | 1 | 3 |
| cf__mux2i_4 | 10/10 | 1.812 | 1.706 | -5.9 % | 238 | 361 | 3 | 4 |
| cf__mux2_4 | 11/11 | 2.380 | 2.353 | -1.1 % | 232 | 350 | 2 | 3 |
| cf__mux4_1 | 20/20 | 4.404 | 4.264 | -3.2 % | 509 | 1142 | 3 | 15 |
| cf__mux4_2 | 20/20 | 4.578 | 4.444 | -2.9 % | 534 | 1414 | 3 | 15 |
| cf__einvp_1 | 5/5 | 0.196 | 0.196 | +0.0 % | 18 | 32 | 1 | 2 |
| cf__einvn_1 | 5/5 | 0.356 | 0.356 | +0.0 % | 32 | 54 | 2 | 4 |
| cf__ebufn_1 | 7/7 | 1.130 | 1.178 | +4.2 % | 166 | 211 | 5 | 8 |
| cf__einvp_2 | 7/7 | 0.975 | 0.910 | -6.7 % | 79 | 127 | 2 | 4 |
| cf__einvn_2 | 7/7 | 0.945 | 0.927 | -1.9 % | 99 | 198 | 2 | 4 |
| cf__ebufn_2 | 9/9 | 1.586 | 1.581 | -0.3 % | 188 | 316 | 3 | 6 |
| cf__einvp_4 | 11/11 | 2.435 | 2.135 | -12.3 % | 716 | 1077 | 7 | 21 |
| cf__einvn_4 | 11/11 | 2.284 | 1.171 | -48.7 % | 244 | 875 | 2 | 12 |
| cf__ebufn_4 | 13/13 | 2.287 | 2.164 | -5.4 % | 254 | 481 | 2 | 5 |
| total | | 32.280 | 30.083 | -6.8 % | | | | |

No cell is wider. The library builds in 1.3-1.4 s wall on 8 cores (0.7-0.8 s before), the
CMPFFE in 17 s (11 s; its `LI1_FIRST` negotiation does not settle in 12 rounds, so it keeps
its `EITHER` routing with `improve`: 16.8 to 16.7 um2 of met1).

## Pin access
A block router (OpenROAD TritonRoute) reached `cf__ebufn_1` pin A nowhere (DRT-0073): the
pin's li1 was boxed in by other nets' met1. Now:
* Before routing, each signal pin gets an access place (`src/cells/mod.rs`, `pin_keeps`): the
  met1 an mcon plus a stacked via1 need (pads from m1.4/m1.5 and via.4a/via.5a, 0.32 x 0.26 um
  either way round) over one of the pin's li1 shapes, m1.2 from every other net's met1 and half
  of it from the cell sides; on a crossing of the sky130hd routing tracks when there is one
  (li1/met2 x = 0.23 + 0.46 k, met1 y = 0.17 + 0.34 k, `Template::track_x/track_y`), else on a
  met1 track, else nearest the shape's centre. The in-cell router keeps every other net off it
  (`Problem::keep`), checked after routing (`check_kept`). Off-track places let TritonRoute
  reach the pins but left 2 met1 shorts in `cf__mux2i_2` after 50 iterations; on-track places
  route with 0.
* A pin is its net's li1 (all labelled, all in the LEF port), as in the kit's cells; the net's
  met1 is OBS but where a block router's access needs it: its met1 within m1.2 of the kept
  place is labelled with the pin (as OBS it would close the place: TritonRoute treats OBS as
  another net's). In the library 29 of 65 signal pins carry such met1 (their net's mcon is on
  the li1 under the place), against 49 when a pin was its net's whole li1 and met1.
* A pin without an access place is a build error.
Which li1 shape carries the place is part of the plan (`Family::access`; found with
`CF_ACCESS="PIN=k,..." crossfinger search --only CELL --plans P`, k counts the shapes that have
room, in the composer's order). With keeps, mux2i_2/mux2i_4 route as plan `[-1, -2]`
(was `[1, -2]`, which no access choice routed), mux2i_1 with A1 and Y on their second
shape, mux2 with A0 on its second. Widths are unchanged.

### EBUFN's A pin after the tri-state change
The tri-state change above (data device next to Z, Wp 0.65) left `cf__ebufn_1`, `_2` and `_4`
with no access point on A for TritonRoute: the block stopped in `pin_access` with DRT-0073 for
all three (`make check`, stage `block`), while our own access place (`access_pad`) was found
and kept. A's li1 is one gate pad (0.33 x 0.17 um) between TE_B's met1 and the AB met1, 0.165
and 0.175 um from a via pad at its centre: enough for our m1.2 model, not for the positions
TritonRoute tries. Now checked per cell in seconds (`flow/openroad/pin_access.py`, stage
`pin_access`: one instance of every cell, every signal pin on a port, OpenROAD `pin_access`),
with the old `cf__ebufn_1` plan as the damaged copy (since the router keeps to li1, that plan
reaches A too, and `cf__ebufn_2` under `[1,2]` is the damaged copy). Measured with it
(`crossfinger cells --only CELL --plan P`, then the script on the LEF), plans of the two blocks
(before the router kept to li1; now every plan of the MUX2 and tri-state cells that routes
reaches every pin but `cf__ebufn_2` under `[1,2]` and `[1,-2]`, A unreachable):

| cell | routes and reachable | routes, A unreachable | chosen |
|---|---|---|---|
| ebufn_1 (Wp 0.65) | `[2,1]`, `[-2,1]`, `[-2,-1]` | `[1,2]` | `[-2,-1]` (the old plan mirrored) |
| ebufn_2 (Wp 0.65) | `[2,1]`, `[-2,1]`, `[2,-1]`, `[-2,-1]` | `[1,2]`, `[1,-2]` | `[-2,-1]` |
| ebufn_4 | Wp 0.55: `[1,2]`, `[1,-2]` | Wp 0.575-0.65: `[1,2]`, `[1,-2]` | Wp 0.55, `[1,2]` |

ebufn_4 routes only as `[1,±2]` at 13 sites (0.56 and 0.57 um do not route), so its P devices
go from 0.65 to 0.55 um, as einvn_4's. Widths are unchanged. ebufn_4's A->Z at tt
(`reports/compare.md`, 0.05 ns, 5 fF): 157/199 ps rise/fall, against 150/185 ps at 0.65 um.

## Characterisation: cost and accuracy (cut model library, step control, pooled table runs)

Where the time went (`crossfinger liberty` at tt, before: one ngspice process per cell for the
screening and one for the tables; commands below, CPU = user + sys):
* **Loading the models**: 3.7-4.4 s of every ngspice run (`rusage`: "Netlist loading time",
  malloc-bound parsing of 290 model blocks of every device of the process), 34 runs a corner.
  `crossfinger models` cuts the kit's library to the 2 blocks our devices reach: 0.1-0.2 s a run,
  digit-for-digit the same numbers (stage `models`).
* **Steps**: the step bound of a 400th of the window gave ~850 points a run whatever the edge;
  a 25 ps output edge after a 2.5 ns input ramp still fell between two of them (transition 24 %
  off a converged run). ngspice's truncation-error test never rejected a step: its charge floor
  (chgtol 10 fC) is above what a 0.5 fF node holds. With trtol 1, chgtol 1 aC, reltol 5e-4
  (`charz::TABLES`) the error test follows the edges: ~250 points and ~45 rejections a
  single-edge run, most of them on the edge itself (one run of cf__mux4_1 at tt, A0 falling in
  17 ps with 0.5 fF, written out with `wrdata`: 157 of 239 points within 0.25 ns of the edge);
  the step bound no longer matters (a 40th, 15th or 8th of the window at ss: the same CPU and
  values within 0.1 %).
* **Edges**: a state that is the worst of only one edge of its pin (a MUX4 keeps 15 of 64
  states for 16 arc edges) is simulated for that edge alone, from its settled level.
* **The MUX4 tail**: table runs of at most 3 states from every cell go into one pool; at tt on
  8 cores the corner took 92 s wall (both MUX4s 91 s each), now 25 s.

Each change measured on its own, tt alone on 2 cores (`JOBS=2 taskset -c 0,1 /usr/bin/time
crossfinger liberty ...`, CPU = user + sys), one after the other:

| step | CPU s | what |
|---|---|---|
| before (5ba3e78) | 450.7 | |
| the cut model library | 323.8 | the same binary with the cut library in place of the kit's: the Liberty byte for byte the one before |
| step control, runs of 3 states in one pool | 186.3 | both edges of every kept state |
| one edge where a state is the worst of one | 147.4 | what the check runs |

Before (5ba3e78) and after, each corner alone on 2 cores (`JOBS=2 taskset -c 0,1
/usr/bin/time crossfinger liberty --netlists build/cells/cap ...`, and `cmpffe_lib.py` for the
double-height cells), nothing else running:

| corner | single-height CPU s before / after | wall s | double-height CPU s before / after | wall s |
|---|---|---|---|---|
| tt_025C_1v80 | 450.7 / 147.4 | 228.9 / 76.6 | 184.5 / 39.1 | 93.1 / 20.0 |
| ss_100C_1v60 | 428.0 / 134.3 | 220.1 / 71.6 | 164.0 / 37.5 | 83.1 / 19.7 |
| ff_n40C_1v95 | 469.2 / 155.7 | 241.1 / 84.0 | 164.3 / 40.1 | 84.4 / 21.2 |
| all | 1347.9 / 437.4 (3.08x) | 690.1 / 232.2 | 512.8 / 116.7 (4.39x) | 260.6 / 60.9 |

Accuracy, against a reference run of the same cells (`crossfinger liberty --accuracy
reference`: step bound 100 times finer, reltol 1e-4, chgtol 0.1 aC; 20 times the CPU), every
entry of the Liberty (`python3 flow/spice/libdiff.py REF LIB`; an entry below a thousandth of its
table's largest is compared against that thousandth); entries over 1 % (delay, transition) or
3 % (power), the worst, and the worst against its table's largest entry:

| corner | kind | before: over / worst / of table | after: over / worst / of table |
|---|---|---|---|
| tt | delay (5586) | 156 / 5.0 % / 4.4 % | 10 / 3.3 % / 0.8 % |
| tt | transition (4722) | 1532 / 23.9 % / 10.7 % | 57 / 1.8 % / 1.2 % |
| tt | power (3822) | 394 / 245 % / 78 % | 58 / 53 % / 13 % |
| ss | delay | 65 / 5.2 % / 4.3 % | 5 / 5.6 % / 0.9 % |
| ss | transition | 571 / 14.5 % / 2.8 % | 107 / 1.7 % / 1.3 % |
| ss | power | 295 / 607 % / 72 % | 84 / 324 % / 17 % |
| ff | delay | 321 / 14.5 % / 6.3 % | 17 / 14.4 % / 0.8 % |
| ff | transition | 2156 / 40.2 % / 26.4 % | 43 / 1.7 % / 1.1 % |
| ff | power | 537 / 375 % / 76 % | 52 / 101 % / 8.3 % |

Capacitance (161 entries) within 0.6 % before and 0.25 % after, leakage (229) within 0.003 %
both. The largest relative delay errors left are on entries of a few ps (ss: a 8.3 ps disable
delay read 7.8 ps; ff: 0.7 ps read 0.6 ps). Internal energy at the largest loads is the small
difference of the supply's energy and the load's C V^2 (0.2 pJ at 65 fF): an entry of -0.0005
pJ is 0.2 % of that energy, so its relative error says little; before, the same entries were
further off. So the regenerated Liberty differs from the one before by more than 1 % in many
entries (`libdiff.py OLD NEW`: tt 176 delay and 1098 transition entries, worst 5.2 % and
18.7 %; ss 82 and 314, 5.6 % and 12.0 %; ff 332 and 1912, 15.3 % and 28.4 %) because the one
before was off by that much: the reference sides with the new tables at every corner (the
worst delay at tt, ebufn_4 TE_B enable fall at slew 0.282 ns and 120 fF: before 0.4775 ns, now
0.5024, reference 0.5024; the worst transition, mux2_1 S fall at 1.5 ns and 0.5 fF: before
24.9 ps, now 20.3, reference 20.1). The double-height Liberty moved by at most 0.4 % (a transition; its benches
already ran at 2 ps; cells/cmpffe/DESIGN.md). The check's arc re-simulation (`flow/spice/arc_check.py`, within 10 %) passes at every
corner.
