# CMPFFE in SKY130: sizing and why

Numbers are measured by `flow/spice/cmpffe.py` (ngspice, the kit's combined models) in the check's
stage `cmpffe` (`make build/check/cmpffe/results.txt`): on the Magic-extracted layout with
parasitic capacitance (`reports/cmpffe.md`) and on the circuit schematic (`reports/cmpffe_schematic.md`),
both with the bias cell's extraction; the sections of past sizing passes keep the numbers and
commands of their time (their thresholds by the former criterion, clk_p above 90 % of VDD in the
write-0 state alone; section "Stated requirements" says why it changed). Where it stands now, from
`reports/cmpffe.md` (`make build/check/cmpffe/results.txt`, which runs `python3 flow/spice/cmpffe.py
--netlists cells/cmpffe --bias-netlist build/check/double_ext/cf__cmbias_1.cap.spice --ff-netlist
build/check/double_ext/cf__cmpffe_1.cap.spice --models cells/cmpffe --checks
bias,standby,zin,threshold,pulse,clk2q,setup_hold,function --limit-cases --open-list OPEN.md
--name cmpffe_ext --out R --work W`; the threshold alone, `--checks threshold`, 41 s wall and 119 s
CPU for both benches' six bisections and their pushes above, on 8 cores):

| corner | VBIAS V / uA | standby / active | threshold uA writing 0 / 1 | clk_p ps | CLK-Q rise/fall ps | Zin kOhm (AC / 1/gm) | energy fJ |
|---|---|---|---|---|---|---|---|
| tt | 0.452 / 8.65 | 0.08 nA / 11.17 uA | 19.6 / 19.5 | 166 | 803/935 | 11.72 / 11.92 | 305.9 |
| ss | 0.406 / 4.42 | 0.11 nA / 5.12 uA | 22.4 / 22.3 | 292 | 1215/1488 | 24.28 / 25.87 | 244.7 |
| ff | 0.476 / 15.26 | 0.11 nA / 19.56 uA | 19.3 / 19.3 | 109 | 606/683 | 6.90 / 6.94 | 357.3 |

Setup and hold of D by the same command (the bench's own bisections, section "Stated
requirements" below), ps, D rising / D falling:

| corner | setup | hold | the smaller CLK-to-Q (hold's limit) |
|---|---|---|---|
| tt | -658 / -665 | **810** / 724 | 803 |
| ss | -963 / -940 | **1240** / 1076 | 1215 |
| ff | -506 / -517 | 604 / 552 | 606 |

Every stated requirement (the section below) is met at tt, ss and ff but the hold of D at tt and
ss (D rising 7 and 25 ps over the cell's CLK-to-Q): those two are rows of `OPEN.md`.

## Polarity: the positive-edge cell fires on the PUSH
The circuit is Fig. 3 of "Low-Power Clock Distribution Using a Current-Pulsed Clocked
Flip-Flop"; its Section III-A has the cell fire on the push current, with node B rising to fire
and the feedback M6 pulling B down to end the pulse. Wired as drawn there, it does the opposite:
a push into I_IN raises it; M2 (NMOS diode) carries more, M1 (PMOS diode) less, and any direct
mirror of either (M5 copies the input current onto B against M4's I1) pulls node B *down*; only
a pull makes B rise, so the literal wiring fires on the pull. Here B rests high (M4's I1 above
M5's rest current) and the cell fires when B falls: A1, A2, X1 are three inversions from B to
clk_p, X2 gives clk_pb, and the feedback M6 is a PMOS that pulls B back up and ends the pulse.
The function check proves the cell fires on push and not on pull (events 1, 4, 8 of the sequence
are pulls and leave Q unchanged); the negative-edge cell will mirror this on the pull.

## Devices (W/L um; hvt PMOS), as drawn fingers
The layout is double height: the comparator row uses 0.5 um fingers, the logic row 0.42 um
(a `unithd` row holds Wn + Wp of about 1.07 um with both gate-pad rows:
`crossfinger cell` with Wn/Wp swept, 0.42/0.65 and 0.5/0.55 compose, 0.42/0.7 does not). The
schematic has one X line per finger so that simulation and LVS see the drawn devices.

| device | fingers x W / L | role |
|---|---|---|
| M1 / M2 | 2 x 0.5 / 0.3 each | input diodes, Zin = 1/(gm1+gm2); L = 2 Lmin as in the paper's Fig. 3 |
| M5 | 4 x 0.5 / 0.3 | mirror of M2 (I2); 4 fingers since pass 3 (threshold after extraction) |
| M4 | 2 x 0.5 / 0.5 | I1 from the global VBIAS (mirror of the bias cell's Mr2, also 2 x 0.5 / 0.5) |
| M3 | 4 x 0.5 / 0.15 | enable switch (EN_B), feeds M1 and M4; replica Mr1 in the bias cell |
| M6 | 8 x 0.5 / 0.15 | pulse feedback, sourced from VPWR since pass 3 (was 3 fingers from vsw) |
| M7 | 3 x 0.5 | standby clamp of C |
| M9 | 3 x 0.5 / 0.15 | standby: I_IN held at ground |
| M8, Mgp | 0.5 | M8 holds B high in standby; Mgp pulls M4's gate to VPWR in standby |
| A1 | 6 N, 2 P (from VPWR) x 0.5 | B -> C; N strong for the end of the pulse |
| Mgn | 2 x 0.5 | passes VBIAS to M4's gate while enabled |
| ENI inverter, storage, output | 0.42 | |
| A2 / X1 / X2 | N 2 / 4 / 6, P 5 / 4 / 2 x 0.42 | each stage skewed for the edge that ends the pulse (pass 3; A2p 6 -> 5 in pass 4) |
| Mep | 8 x 0.42 / 0.18 P | clk_pb pulls E up: the pulse ends two stages sooner (pass 4) |
| dummy N | 7 x 0.42, all terminals VGND | under seven Mep fingers (the logic row's columns are N/P pairs) |
| register stacks | 2 x 0.42 (N and P) | the P sizes of the schematic trial (0.84), N made equal so every column pairs |
| bias Mr1 / Mr2 / Mr3 | 4 x 0.5/0.15, 2 x 0.5/0.5, 6 x 0.5/0.8 in series | replica of M3, diode, long NMOS (4.8 um) setting Iref1 |

Re-sized from the schematic trial (M3 2/0.15, M6 1.68, M9 1.0, N of A2/X1/X2/register 0.42,
Mr3 0.42/4) to drawable fingers. The schematic of today (`reports/cmpffe_schematic.md`, stage
`cmpffe`, d791ccb): threshold 10.0 / 10.6 / 10.6 uA and clk_p 90 / 157 / 58 ps at tt / ss / ff,
CLK-to-Q tt 420/462 ps; the layout's wiring and junctions nearly double the width (table above).

## Layout (double height) and where it stands
`src/cells/cmpffe.rs`: two `unithd` rows, the comparator row upright at the bottom and the
logic row mirrored above it (VGND - VPWR - VGND); the middle rail keeps its met1 and loses its
li1 (li1 crosses under it; each VPWR strip gets its own mcon); an li1 strap in the last site
joins the two VGND rails; VBIAS runs on a met2 track over the comparator row's N contacts and
drops through a via stack onto the VBIAS diffusion. `cf__cmbias_1` is built this way and is
clean (Magic and KLayout DRC between taps in both rows and abutted beside every single-height
cell, LVS, .mag XOR; stage `double`), and `reports/cmpffe.md` takes the bias from its
extraction.

`cf__cmpffe_1` first routed (pass 1) at 37 sites, 17.02 x 5.44 um = 92.6 um2 (41 sites since pass 3, below; `crossfinger double`, router
24 s, 12 negotiation rounds on this machine). What made it route:
(1) room between diffusion strips, li1 channels for the nets that join the two rows and pass a
strip: 0.5 um extra in the comparator row, 0.75 um in the logic row (`CellSpec::gap`), logic
blocks in the order 1, 3, 2; found by a sweep of gaps x top-row orders (`CF_GAP_BOT`,
`CF_GAP_TOP`, `CF_PLAN_TOP`, `CF_TAP_AT`; 36-72 plans per sweep, 8 in parallel): without
room the best plan kept 257 conflicts; (2) the router got 10-50x faster (dense tables, same
result on every library cell), which made such sweeps possible; (3) two composer/router bugs
found by the first complete route: gate pads of one net were joined across a wide region's li1
strip (li.3), and two mcons of one net could sit closer than ct.2 (the router kept apart only
different nets; it now keeps ct.2 within a net, and checks it).

Taps: the cell is wider than the kit's tap distance, so it ties its own substrate and well: a
tap column near the middle of each row (P+ tap to VGND in both rows, N+ tap to VPWR in the
logic row; Magic's LU.2 reach does not cross the n-well band between the rows, so the
comparator row needs its own). Its bulks are VGND/VPWR and it has no VNB/VPB pins, like the
kit's `tapvpwrvgnd_1`. The abutment array puts double cells in abutted pairs (R0|R0, MY|MY,
R0|MY) with taps between pairs: a block's tap rows do the same for cells this wide.

Checked (`make check`, stages `double`, `d_double`, `cmpffe`): Magic drc(full) 0 and KLayout 0
between taps and in the abutment array, LVS "Circuits match uniquely" against the circuit
schematic, .mag round trip; planted faults in the layout caught by LVS, each for its named
mismatch (D swapped with EN_B: pins D and EN_B without a match; M6's eight gate contacts on two
poly nodes removed, found from the extraction: a net without a match), and in the schematic by
the bench's function check (Q over the sequence differs from the model); the bench on the
Magic-extracted netlist with parasitics.

After the first extraction (the pass-1 layout at 37 sites, `reports/cmpffe.md` of that time): the
function over the 12-event sequence equalled the model at tt/ss/ff, Zin within 10 %, standby
current as the schematic, but the push threshold (tt 32.5 uA against the 25 uA bound) and the
clk_p width (tt 345 ps, ss 595 ps against 300 ps) missed the stated requirements; passes 3 and 4
(below) met them. The wiring
adds 3-5 fF on B, C, clk_p and clk_pb (extracted totals: C 5.0, clk_pb 4.9, B 4.3, clk_p
3.1 fF), and the drains' junctions (the circuit schematic gives none). Sizing experiments with
the schematic plus each inner net's extracted capacitance lumped to VGND
(`python3 flow/spice/cmpffe_lumped.py build/check/cmpffe/ext/cf__cmpffe_1.cap.spice DIR
[DEV=FINGERS ...]`, then `cmpffe.py --netlists DIR --corners tt,ss`), threshold / clk_p width:

| change | tt | ss |
|---|---|---|
| none | 27.4 uA / 312 ps | 23.7 uA / 529 ps |
| M5 4 fingers | 9.5 uA / 344 ps | 11.0 uA / 562 ps |
| M5 4, M6 8, X1 3, X2 4 | 10.1 uA / 303 ps | 11.8 uA / 501 ps |
| M5 3, M6 6, A1 2, A2 3, X1 3, X2 3 | 17.9 uA / 262 ps | 16.4 uA / 436 ps |

A wider M5 fixes the threshold; no resizing brings the ss clk_p width under 300 ps: at ss the
pulse lasts about as long as the push (M6 cannot pull B up against M5 while the push goes
on). The next pass needs a stronger end of pulse (M6 against M5 at ss, or the pulse ended
from clk_p itself) and a shorter B (its drains sit in blocks 2, 3, 4, 8 across the row).

### Sizing pass 2: the pulse is five slow stages, not M6 against M5
Waveforms of the extracted cell at ss (`cqr_ss.cir` of the bench with `wrdata` on B, C, E,
clk_p, clk_pb): B falls 1.19 ns, C rises only at 1.52 ns (A1, one 0.5 um finger, charging C),
clk_p rises at 1.77 ns, after the 0.4 ns push has ended (1.45 ns). So at ss M5 no longer sinks
the push when M6 acts: the width is the loop delay clk_p -> clk_pb -> B -> C -> E -> clk_p,
about 100 ps a stage, plus the sag of vsw (M6 sourced through M3: vsw fell to 1.28 V).
What shortens it: every stage sized for the edge that *ends* the pulse (A1n, A2p, X1n, X2n,
M6), and M6 sourced from VPWR instead of vsw (in standby clk_pb is high, M6 stays off).

Lumped experiments (the HEAD schematic, extracted caps of the HEAD layout lumped; `M6 VPWR` is
`sed -i '/^XM6/s/ vsw VPWR/ VPWR VPWR/' DIR/cf__cmpffe_1.spice` after lumping), measured with
`python3 flow/spice/cmpffe_lumped.py build/check/cmpffe/ext/cf__cmpffe_1.cap.spice DIR DEV=N ...`
then `taskset -c 2-7 python3 flow/spice/cmpffe_quick.py DIR build/check/cmpffe/ext/cf__cmbias_1.cap.spice tt,ss`;
threshold / clk_p width (the HEAD cell extracted: tt 32.5 uA / 345 ps, ss 29.4 uA / 595 ps):

| change (fingers) | M6 from | tt | ss |
|---|---|---|---|
| none | vsw | 27.4 uA / 312 ps | 23.7 uA / 529 ps |
| M5 4, A1p 4 | vsw | 8.7 / 410 | 10.0 / 609 |
| M5 4, A1p 4, A1n 2, A2 3/3, X1 3/3, X2 3/3, M6 6 | vsw | 10.0 / 316 | 11.3 / 465 |
| M5 4, A1n 4, A2p 4, X1n 4, X2n 4, M6 6 | vsw | 12.9 / 222 | 14.6 / 381 |
| M5 4, A1n 6, A2p 4, X1n 4, X2n 4, M6 8 | vsw | 14.7 / 216 | 16.7 / 372 |
| M5 4, M6 5 | VPWR | 9.7 / 271 | 11.3 / 455 (ff 9.9 / 190) |
| M5 4, A1n 2, A2p 4, X1 4/4, X2n 4, M6 6 | VPWR | 11.1 / 184 | 12.6 / 309 |
| M5 4, A1n 4, A2p 4, X1n 4, X2n 4, M6 4 | VPWR | 12.7 / 188 | 14.2 / 322 |
| M5 4, A1n 4, A2p 4, X1 4/4, X2n 4, M6 8 | VPWR | 13.0 / 164 | 14.7 / 278 |
| M5 4, A1n 6, A2p 4, X1n 4, X2n 4, M6 8 | VPWR | 14.8 / 166 | 16.7 / 290 |
| M5 4, A1n 6, A2p 4, X1 4/4, X2n 6, M6 8 | VPWR | 14.7 / 154 | 16.5 / 263 |

A skewed A1 the other way (A1p 4) fires sooner but ends later (B must rise past a higher trip).
Two shortcuts fail: M6's gate on E (a three-stage loop) gives a runt (tt 51 ps, clk_p never
reaches 90 % of VDD at any push up to 100 uA), and one register stack instead of two no longer
writes D = 0 within the shorter pulse. The lumped model lacks the drains' junctions: the HEAD
cell extracted 10-12 % longer than lumped (ss 595 vs 529 ps), so a layout needs about 265 ps
lumped at ss for margin: the last two rows.

Layout: not yet routed. With 20 + 18..20 fingers a row (`crossfinger double`, plans swept with
`CF_PLAN_BOT`/`CF_PLAN_TOP`/`CF_GAP_*`/`CF_TAP_AT`, 6 in parallel, 1-4 min a failing route),
about 50 plans (two block arrangements) of the `M5 4, A1n 4, A2p 4, X1 4/4, X2n 4, M6 8` sizing left 61..612 conflicts,
nearly all EN_B against I_IN and C in the comparator row (EN_B's gates in blocks 1, 4, 7, 8
must pass the dense B / I_IN columns of the widened M5 block) or clk_p / C in the logic row.
`M5 4, M6 5 (VPWR)` with the old logic row came closest (14 conflicts, clk_p at the logic
row's left, plan 1,-2,3,-7,6,-5,-8,-4 / 1,3,2, gaps 0.5 / 0.75, tap 4 or 5); it would meet the
threshold (lumped 9.7..11.3 uA) but not ss clk_p (lumped 455 ps). Next: group the EN_B devices
(M9 x4 under M3 x4 share their gate columns; M7 with the enable inverter) so EN_B stays at one
end of the row, and the B devices (M4, M5, M6, A1, M8) at the other, then re-sweep.

### Sizing pass 3: the stronger end of pulse, laid out and routed
The sizing now drawn: M5 4, M6 8 and A1p 2 from VPWR, A1n 6, A2 2n/6p, X1 4/4, X2 6n/2p,
M9 3 (the device table above). It routes at 41 sites (18.86 x 5.44 um = 102.6 um2, was 37):
the M6 fingers pair with M5/M9 in one strip and with A1n in another (split gate columns), so
the comparator row grew by one column only; top plan `-1, 2, 4, 3` (`crossfinger double`, 14 s,
5 negotiation rounds). Measured on the Magic-extracted cell (`make double`, then
`flow/magic/cap.sh` and `python3 flow/spice/cmpffe_quick.py DIR BIAS.cap.spice tt,ss,ff
FF.cap.spice`), threshold / clk_p width, against pass 2's layout:

| corner | pass 2 layout (37 sites) | pass 3 layout (41 sites) | bound |
|---|---|---|---|
| tt | 32.5 uA / 345 ps | 18.3 uA / 194 ps | 25 uA / 300 ps |
| ss | 29.5 uA / 595 ps | 22.5 uA / 334 ps | |
| ff | 37.5 uA / (met) | 18.2 uA / 129 ps | |

The threshold now meets its bound at every corner; the clk_p width meets it at tt and ff, not
at ss (334 ps). Where the ss width goes (waveforms of the extracted cell, 50 % crossings): clk_p
rises -> clk_pb falls 74 ps -> B rises 74 ps -> C falls 48 ps -> E rises 74 ps -> clk_p falls
64 ps. Lumped sizing experiments (the schematic plus each net's extracted wiring) underestimate
the extracted width by 14-32 % here (253 ps lumped for this sizing): they lack the drain
junctions, which grow with every finger added. Tried and measured:
* Top-row skew further (A2p 8, X1p 2, X2p 2; lumped 256-263 ps) and M6 10 / A1p 1 (lumped 251 ps):
  no plan routed (sweeps of 25 bottom and 18 top plans and gaps 0.5-0.75 / 0.75-1.0: 45-385
  conflicts or no result in 200 s).
* Logic row at 0.5 um instead of 0.42 (lumped 253 -> 235 ps): 30-120 conflicts on 3 plans.
* Part of M6 gated by E (a three-stage loop beside the five-stage one), on the extracted
  netlist: 1 finger: ss 314 ps; 2 fingers: 290 ps but the threshold rises to 24-26 uA (ff over
  25); 3 fingers: 250 ps, but the ss write of D = 0 fails (Q never falls). Not taken.
Next: the loop's load is now half wiring and junction: a compacter B/C/clk_pb (M6 and A1 in
one strip beside the logic row's X2 and A2) rather than more fingers.

Found on the way (each a failing check first): waking from standby fired a spurious pulse (B
floated low in standby) -> M8 clamp; M8 then drew 3 uA through M4 and M1 -> M4's gate switched
to VPWR in standby; a push during standby half-wrote the storage cell at ss through M1 charging
the comparator supply -> M9 grounds I_IN in standby.

## Stated requirements (checked at tt, ss, ff)
VBIAS 0.2..1.2 V and bias current 0.2..20 uA; standby current at most 5 % of active; push
threshold 1..25 uA (half the 50 uA nominal push) in either storage state; clk_p narrower than 0.75 of the 0.4 ns push
(300 ps); setup of D at most 0 ps and hold of D at most the cell's smaller CLK-to-Q (rise or
fall, same corner, 5 fF), each the worse of D rising and D falling; Zin from AC within 10 % of
1/(gm1+gm2); Q over a 12-event D/EN_B/push/pull sequence equal to the Verilog model. The first
seven are design figures, judged against `OPEN.md` (ids `cmpffe_ext|cmpffe_sch <corner>
vbias|ibias|standby|threshold|pulse|setup|hold`): a miss fails the check unless listed there, a
listed row that is met fails too. Zin and the function are sign-off results: PASS or FAIL, never
a row. Met now (the tables at the top) but the extracted cell's hold at tt and ss; the tightest
of the rest are the ff hold, 604 of 606 ps, the ss clk_p width, 292 of 300 ps, and the ss
threshold, 22.4 of 25 uA.

The push threshold, as measured: for each state the cell can hold when a push comes (writing 0:
Q = 1 and D = 0; writing 1: Q = 0 and D = 1), the least push amplitude (0.4 ns, 0.05 ns edges,
5 fF on Q) at which clk_p crosses 50 % of VDD and the push writes D: Q and SB within 10 % of VDD
of their rails 5 ns after the push's leading edge (near the threshold CLK-to-Q grows past 2 ns at
ss). A push meets the cell in either state, so the requirement is judged on the larger of the two,
and its lower bound on the smaller; the bisection (10 steps over 0..100 uA, 0.1 uA) assumes every
larger push writes too, so pushes at 1.05 and 1.5 times each state's threshold, at the nominal
50 uA and at 100 uA must write, or the figure fails. "Low-Power Clock Distribution Using a
Current-Pulsed Clocked Flip-Flop", III-A (Fig. 5, region 3): the cell fires where B's swing is
large enough for the chain to give the register stage the pulse it needs; the register taking D
is that pulse's test. Judged with `--limit-cases` as every bound is: one state just past 1 or
25 uA (0.1 uA) with the other as measured must fail naming that state, at the bound it must pass,
and the nominal push not writing in one state must fail naming it (`d_cmpffe_ext_thr`,
`c_cmpffe_ext_thr`, both benches, every corner). A planted fault of one state at one corner: the
register's N stacks (XRn2) drawn 1 um long make writing 1 need 45.5 uA at ff while writing 0 needs
10.4 uA and tt and ss stay within the bound (18.0 and 11.8 uA): caught at ff naming writing 1,
and at tt and ss within bounds (stage `d_cmpffe_thr`, on the schematic).

The former criterion, clk_p above 90 % of VDD with the cell holding Q = 1 (writing 0) only,
measured nothing of the sort: clk_p is a pulse whose peak is set by how soon it ends, not by how
hard it is pushed. Over the pushes that write D (from the threshold to 100 uA) clk_p peaks at
0.919..0.957 of VDD at tt writing 0, 0.886..0.921 writing 1, and 0.848..0.905 at ff writing 1
(stage `cases`, `make build/check/cases/results.txt`), so a 90 % level sits on the peak itself:
at ff it put the threshold of writing 1 at 74.5 uA, above the nominal 50 uA push, which the
check's own CLK-to-Q bench and function sequence show writing D at ff. Its 3 ns transient also cut
off the late pulse of a push near the threshold at ss (writing 0: 24.3 uA by it, 22.5 uA by the
same level over a 6.1 ns transient). The check's independent case of the two states (stage
`cases`, `flow/spice/threshold_case.py`) re-runs that former deck in both states at tt, ss and ff (19.9 / 24.4, 24.3 / 24.4 and 23.7 / 74.5 uA, writing 0 /
writing 1) and reads back that the check judges the larger of its own two thresholds.

Setup and hold, as measured: from 50 % of D's edge to 50 % of the push's leading edge, the
smallest time at which the push still writes the right Q within 10 % of its nominal CLK-to-Q
(the push-out definition of "Low-Power Clock Distribution Using a Current-Pulsed Clocked
Flip-Flop", section IV-B); Q at the end must be right too. Named by the edge D makes, as Liberty
and OpenSTA name a `rise_constraint` (D rising): setup of D rising, D rises before the push and
the push writes 1; hold of D rising, D is low and rises after the push, which must still write 0
(Q falls from 1, against CLK-to-Q fall); the falling cases likewise. Four bisections a corner, 11
steps over 3.5 ns (1.7 ps), the result the passing end; a bisection that ends within a step of
its span is no measurement (the figure fails as not measured). On the extracted cell and on the
schematic, every time the check runs.

Why these limits:
* Hold at most the smaller CLK-to-Q: two CMPFFE on one push with Q of one driving D of the other
  (a shift register, a pipeline stage with no logic between) see the second cell's D change one
  CLK-to-Q after the push. If its hold is longer, it may take the new value: a race that a block
  can only mend with delay cells on every such path. A library's flip-flop must chain to itself
  at zero skew; the skew of the push between two cells is the block's, and OpenSTA applies it
  against the Liberty. The smaller of the two CLK-to-Q because either Q edge may reach D (directly
  or through an inverter); 5 fF, the bench's load of every figure, stands for one D pin and its
  wire. The paper's own cell misses it (Table I: CLK-Q 40.3 ps, th 46.6 ps; section IV-B: "low
  CLK-Q delay and negative setup time also introduce large hold times").
* Setup at most 0: a pulsed flip-flop writes D while its pulse is on, after the clock edge, so D
  may arrive until the push's 50 % point and the cell takes no more of a cycle than its
  CLK-to-Q; that is the reason to pulse a flip-flop (Table I: every pulsed flip-flop's setup is
  negative, the CMPFFE's -15.8 ps). No push period is stated for the cell (the block's 10 ns is
  its own test's), and 0 is tighter than any fraction of one.

What is missed: the extracted cell's hold of D rising at tt (810 against 803 ps) and ss (1240
against 1215 ps); ff meets it by 2 ps (604 against 606). The schematic meets both limits at every
corner (setup -300 / -426 / -235 ps, hold 393 / 591 / 299 ps against CLK-to-Q 420 / 628 / 322 ps
at tt / ss / ff, `reports/cmpffe_schematic.md`): the layout's parasitics lengthen the hold more
than CLK-to-Q (hold of D rising 94 % of CLK-to-Q rise in the schematic at tt and ss, 101 % and
102 % extracted). With the push-out test taken out (Q at the end right, however late: `python3 -c
"import sys; sys.path.insert(0, 'flow/spice'); import cmpffe; cmpffe.PUSHOUT = 100;
print(cmpffe.setup_hold('tt', 'build/check/cmpffe/ext_bench/nets', 'W', {'cq_r': 1, 'cq_f': 1}))"`,
and `'ss'`), the extracted hold of D rising is 782 ps at tt and 1198 ps at ss: the race costs
CLK-to-Q, not yet the value. Setup has 490-920 ps to spare, so the next pass can buy hold with setup: D's path into the
register slower by some tens of ps, or the pulse's end earlier.

Held to the limit (`--limit-cases`, both benches, every corner): the same judgement with the limit
moved 1 ps below the measured worst edge must fail as a missed target (`d_cmpffe_ext_limit <corner>
setup|hold`, `d_cmpffe_sch_limit ...`), with the limit at the measured value it must pass
(`c_cmpffe_ext_limit ...`, `c_cmpffe_sch_limit ...`). Cost: the stage (`taskset -c 0,1 make -j2
build/check/cmpffe/results.txt` from empty results, the machine shared) takes 84 s wall and 163 s
CPU, against 47 s CPU (33 s wall, one after the other on the same two cores) for the two benches
before they bisected setup and hold; a bisection on the extracted cell 6-9 s (transients with the
characteriser's step control, `SH_CONTROL` in `flow/spice/cmpffe.py`).

## Liberty (I_IN the clock)
`lib/crossfinger_sky130_double__<corner>.lib` (both double-height cells), written by
`flow/spice/cmpffe_lib.py` from the Magic-extracted cells (`make lib`; the check regenerates it
from its own extraction and compares byte for byte). The clock event is the push: times from
50 % of the current pulse's leading edge. I_IN->Q tables over 1/10/25 fF (the output is a
0.42 um inverter; at 40 fF ss Q had not settled in 4 ns); setup/hold of D (rise and fall) and of
EN_B (its falling edge enables capture: setup; its rising edge after the push still captures:
hold; a rising edge before the push blocks: setup of the rise; a falling edge after it misses:
hold of the fall), each by bisection (9 steps, 7 ps) with the 10 % push-out at 1 fF (the setup
and hold definition of the paper's Section IV-B: the margin at which CLK-to-Q grows 10 % past
nominal); pin capacitance from AC admittance at 100 MHz; leakage enabled (the comparator's static current,
14.5 uW tt in pass 3) and in standby, per stored Q; internal energy per push less C V^2 / 2 of the load. Measured
(`make build/check/dliberty/tt_025C_1v80.txt`, tt): D setup -749/-770 ps (rise/fall), hold
857/939 ps, EN_B enable setup 133 ps, hold 652 ps; I_IN->Q 892/1003 ps at 5 fF interpolated
against the bench's 894/1009 ps (pass 3). In pass 4 the file's D hold was labelled by the other
edge (its `rise_constraint` of `hold_rising` measured with D falling after the push), D was timed
from the start of its 50 ps edge, not its 50 % point (setups 25 ps long, holds 25 ps short), and
the standby operating point at ss, started from nothing, landed on the storage cell's metastable
point (SB at 0.719 V, a 2.5 uA crowbar: 4013 nW where the cell draws 0.17 nW). Now every setup
and hold entry is labelled by the edge the pin itself makes and timed from its 50 % point, as the
bench (stage `cmpffe`) does, and every operating point (leakage per EN_B and stored Q, and the
capacitances at Q = 0) writes the storage cell first (`.nodeset` on SB, S and Q) and stops
unless Q and SB sit within 10 % of VDD of their rails. Now
(`lib/crossfinger_sky130_double__<corner>.lib`, `make lib`), D hold rise/fall against the
extracted bench's D rising/falling hold (`python3 flow/spice/dlib_check.py LIB BENCH_RESULTS
<corner> OUT`): tt 803/728 ps against 810/724, ss 1220/1083 against 1240/1076, ff 604/557
against 604/552; D setup rise/fall tt -674/-681 ps, ss -988/-988, ff -517/-523 ps against the
bench's -658/-665, -963/-940, -506/-517 (the Liberty's push-out at 1 fF against the bench's
5 fF); I_IN->Q at tt 806/924 ps at 5 fF against the bench's 803/935 ps; standby leakage
(EN_B, Q = 0 / Q = 1) tt 0.148/0.147 nW, ss 0.171/0.170 nW, ff 0.206/0.205 nW, enabled 20.1,
8.19 and 38.1 uW. Checked: OpenSTA reads it with no warning, times I_IN->Q and moves the setup
check's required time by the table's value; a copy with halved delays fails; every leakage state
(EN_B and the stored Q) against the bench's static current in that state, cf__cmbias_1's against
the bias current, and Q's rise_power / fall_power at 5 fF plus C V^2 / 2 against the bench's
energy per push, each within 5 % (`POWER_TOL` in `flow/spice/dlib_check.py`; measured at tt
within 0.1 %, ss 0.3 %, ff 0.1 %), every one of them set just past 5 % of the bench's value must
fail and just inside must pass, and one alone just past 5 % either way (the standby state with
Q = 1, and the rise energy), the rest as written, must fail on that entry alone; D's hold entries
are compared with the bench's at every corner within 4 % (`HOLD_TOL` in
`flow/spice/dlib_check.py`), a copy with D's hold rise and fall swapped fails, the same Liberty
with D's timing groups and constraint lines reordered passes.
The three corners took 12 min wall, 28 min CPU on 6 cores (pass 3).

### Characterisation cost: the cut model library and a 10 ps step bound with error control
Most of it was loading the kit's models (19 ngspice runs a corner, ~4 s each) and a 2 ps step
bound on every transient (a constraint bisection: 9 runs of 4.5 ns, 10.3 s). Now every run
loads the models cut to our devices (`crossfinger models`, 0.1 s) and the transients use the
truncation-error control of the single-height tables (`option trtol=1 chgtol=1e-18`) with a
10 ps bound (`STEP` in `flow/spice/cmpffe_lib.py`): the bisection of D rise setup takes 3.8 s
and ends on the same 7 ps step at 10 and 20 ps bounds as at 2 ps. At tt against a 0.2 ps run
with reltol 1e-4, CLK-to-Q and energy are within 0.02 % at 2 and at 10 ps, Q's transitions
within 0.04 % at 2 ps and 0.37 % at 10 ps (the fastest, 53.38 ps at 1 fF, reads 53.58). With
the error control the step sequence followed Magic's run-to-run capacitor order in the sixth
digit, and the check's byte-for-byte comparison of the regenerated Liberty caught it: every
extraction for simulation now writes its capacitors in a fixed order (`flow/magic/cap.sh` runs
`flow/magic/canon.py`; the single-height characteriser had done this on its own copy). Each corner alone on 2 cores
(`JOBS=2 taskset -c 0,1 python3 flow/spice/cmpffe_lib.py ...`), before / after: tt 184.5 / 39.1 s
CPU (93.1 / 20.0 s wall), ss 164.0 / 37.5 (83.1 / 19.7), ff 164.3 / 40.1 (84.4 / 21.2). The
Liberty (`python3 flow/spice/libdiff.py OLD NEW`, every corner): every setup and hold the same,
CLK-to-Q and energy within 0.014 %, transitions within 0.4 % (the largest: Q's fall transition
at 1 fF at tt, 53.40 ps now 53.61 ps).

## In a block (`flow/openroad/dblock`, stage `dblock`)
`cf_dblock`: four `cf__cmpffe_1` and one `cf__cmbias_1` driving their VBIAS, on `cf_dbl` rows
among kit logic (kit flip-flops drive D, a kit inverter EN_B, Q goes through kit XORs into kit
flip-flops; I_IN from ports `i_in[3:0]`, the current source being outside the block). Routed by
ORFS with the check's own double LEF and tt Liberty; the pushes are clock `push`, half a period
after `clk`. Measured with the pass-4 cell (`CF_BLOCK_DIR=flow/openroad/dblock
CF_LEF=build/double/crossfinger_sky130_double.lef
CF_LIB_TT=lib/crossfinger_sky130_double__tt_025C_1v80.lib flow/openroad/block.sh DIR`, the views
the check regenerates and compares byte for byte; 339 s for block.sh on a loaded 8-core machine,
ORFS 320 s of it, route 110 s): die 51.52 x 51.52 um, core 2254.7 um2, 276 instances (39 logic,
5 of them ours; 24 taps, 213 fill); 0 DRT violations, antenna 0, Magic drc(full) 0, KLayout 0, netgen
"Circuits match uniquely"; OpenSTA with SPEF: setup WNS +3.521 ns, the path I_IN -> Q -> kit
flip-flop slack +3.778 ns (Q 0.97 ns after the push), D setup slack +5.046 ns and D hold slack
+4.801 ns against the Liberty tables, hold WNS +0.451 ns (kit paths). The pass-3 cell gave die
50.16 x 50.16 um, setup WNS +3.680 ns, Q 1.075 ns after the push (`taskset -c 2,3 make
build/check/dblock/results.txt`, 204 s on 2 cores). What it
took: the cells are placed before tapcell (the kit's tap pattern leaves 29 free sites, the
cell needs 37; they tie their own wells, drc(full) clean in the block); the `cf_dbl` rows taken
out of pdngen and put back; dont_touch on the I_IN and VBIAS nets (no kit buffer on a current
input or the bias); CTS on `clk` only (`flow/openroad/README.md`).

### Sizing pass 4: Mep, clk_pb pulls E up
(Thresholds here by the former criterion: clk_p above 90 % of VDD, writing 0 only.)
Pass 3 left the ss clk_p width at 334 ps. Every stage of the five-stage loop (clk_p -> clk_pb
-> B -> C -> E -> clk_p) was already sized for the edge that ends the pulse, and upsizing one
stage moved the width by a few ps at most. Experiments on edited copies of the pass-3 extracted
netlist (added fingers with their neighbours' diffusion and 0.3 fF of wiring per finger;
`flow/spice/cmpffe.py --ff-netlist EDITED --checks threshold,pulse,function --corners tt,ss,ff`),
threshold uA / clk_p ps:

| change (fingers) | tt | ss | ff | function |
|---|---|---|---|---|
| none (pass 3) | 18.3 / 194 | 22.5 / 334 | 18.2 / 129 | pass |
| NMOS pull-up on B from clk_p, 2 | 19.1 / 192 | 23.7 / 334 | 19.0 / 126 | pass |
| register clocks from their own inverters | 18.3 / 195 | 22.6 / 335 | 18.2 / 130 | ss fails |
| C pull-down from clk_p 3, X2p 2 -> 1 | 21.4 / 165 | 23.0 / 290 | 28.2 / 107 | pass |
| Mep 4 (P, clk_pb, E to VPWR) | 18.5 / 173 | 22.6 / 297 | 18.6 / 115 | pass |
| Mep 8, A2n 2 -> 1, X2p 2 -> 1, + 1.5 fF on E | 19.0 / 151 | 23.4 / 267 | 23.5 / 99 | pass |

The NMOS pull-up does nothing: at ss clk_p rises after the push has ended, with B held low, and
as a follower it barely moves B. What works is ending the pulse at E (two stages before B would
via M6): Mep, P devices from VPWR to E gated by clk_pb, on only while the pulse is on. Gated by
clk_p directly (a C pull-down) it cuts the rise near the threshold and the ff threshold passes
25 uA. ff thresholds rise with Mep's strength, so its length is the knob between the ss width
and the ff threshold.

Layout: the logic row's columns pair an N and a P gate, so Mep needs N partners: seven dummy
N (gate, source and drain on VGND) in a fifth block, the eighth Mep finger takes one A2p
column. Sweeps of `CF_PLAN_TOP` x `CF_GAP_TOP` x `CF_TAP_AT` (about 160 routes, 6 in parallel,
`crossfinger double --only cf__cmpffe_1`): with the register or X2 blocks changed (A2n or X2p
removed, blocks reordered) none routed (21-330 conflicts, mostly EN_B in the comparator row);
with blocks 1 and 2 as in pass 3 and Mep as described, plan `-1, 2, -5, 4, 3`, top gap 0.8 um,
tap before strip 3, it routes at 41 sites (same width), 5 rounds. Measured on the Magic-extracted
layout (`make double`, `flow/magic/cap.sh`, then the bench), Mep length against threshold / width:

| Mep L | tt | ss | ff |
|---|---|---|---|
| 0.15 (plan -1, 2, 5, 4, 3, gap 0.9, 42 sites) | 19.5 / 163 | 23.5 / 283 | 24.8 / 108 |
| 0.17 (plan -1, 2, 5, 4, 3) | 18.9 / 163 | 22.8 / 287 | 24.3 / 108 |
| 0.18 (chosen) | 18.9 / 164 | 23.0 / 289 | 22.6 / 108 |
| 0.2 | 18.9 / 169 | 23.1 / 295 | 21.0 / 111 |

The function sequence passes at tt, ss and ff for the 0.17-0.2 layouts. The drawn cell in the
check (`make check`, `reports/cmpffe.md`, after the router fix below): threshold / width tt
19.0 uA / 164 ps, ss 23.0 / 290, ff 22.6 / 108; CLK-to-Q 790/922, 1201/1475, 595/671 ps (pass 3:
780/890, 1182/1413, 587/650); energy per push 302, 242, 354 fJ (pass 3: 255, 206, 301): Mep's
gates and E's swing cost about 18 %. The planted M6 cut in the schematic is
now caught by the function check (Q over the sequence: 100000111011 instead of 110000111011
at tt and ss) and at ss also by the width (328 ps); alone at tt Mep keeps the pulse short
(142 ps), so the damaged copy runs `--checks pulse,function`.

The first route of this layout had an m1.1 error the router did not know about: two pads of
C met at a corner, overlapping by 5 nm across and 135 nm apart, and the notch fill closed the
gap with a 5 nm sliver. The fill now widens such a bridge (a fill piece with no shape of its net
along a narrow side) by what it lacks on both sides (`route::fill_notches`, unit test
`corner_bridge_is_min_width`); no single-height cell changes.

## Left to do
A narrower cell (41 sites, 102.6 um2, against the kit's dfxtp_1 at 20.02 um2 and 0.316/0.302 ns).
The stated requirements (section above) set no target width for it, so it is no row of
`OPEN.md`; a target width added to them would become one (stage `cmpffe` would then measure it).
