# crossfinger-cells

SKY130 standard cells drawn from Rust code: library `crossfinger_sky130`, cells `cf__<function>_<drive>`.

## Set-up on a fresh machine

```sh
make            # builds every cell and view into build/
make check      # runs the whole check; ends with `N passed, N failed`, non-zero on failure
make -j2 check  # at most 2 busy processes (every characteriser and bench takes make's job slots)
```

Cores: `-jN` defaults to `nproc`, added only when no `-j` is given (`flow/jobs.mk`); `JOBS` (= N,
exported) caps each tool's threads, and each worker beyond a tool's first takes a token of make's
jobserver (`src/jobs.rs` for `crossfinger`, `flow/jobslots.py` for the Python benches; ORFS stages
get as many OpenROAD threads as free slots). Outside make the tools run `JOBS` (default: the cores)
at a time. Every ngspice run has its own folder and one thread; no tool run has a wall-clock limit.
Stage `jobslots` proves the bound under `make -j2`, from counts, not from the clock: five parallel
benches run side by side (JOBS=8) on a stand-in ngspice (`flow/selftest/bin/ngspice`) that, at
each run's start and under a lock, records how many runs hold a slot at that moment and how many
of them work in its folder, then holds its slot until 3 were counted at once or its folder was
shared (a FAIL then certain) or it has polled 100 times (each poll starts processes, so a load
that delays the runs' starts slows the count too): runs that can overlap do, at any load.
`flow/selftest/overlap.py` judges those counts: at most 2 at once, each run alone in its folder,
on one thread. Controls: JOBS=2 outside make (2 counted, not 3), runs at once in two folders;
damaged copies caught: JOBS=3 outside make (3 counted), two runs at once in one folder, a run
with OMP_NUM_THREADS=2 and a deck without `set num_threads=1`, a Makefile's -j5 over `make -j2`.

`.ci/run` prepares a machine it has never seen, then runs `make check` with `HOME` set to a fresh
empty folder (so every CI run proves that nothing depends on a user's HOME):
- **Tools no package registry serves** (magic, openroad, sta, yosys, OpenROAD-flow-scripts at
  `$FLOW_HOME` (default `/opt/orfs/flow`), the sky130A kit at `$PDK_ROOT/$PDK` (default
  `/opt/pdk/sky130A`)): present, or it stops with one line naming each and where it looked.
- **Debian packages** for every other command the check runs (netgen-lvs, klayout, ngspice,
  iverilog, bc, make, gawk, ...): installed with apt where the command is missing.
- **Rust.** Cargo.lock needs rustc 1.90 (`rust-version` in Cargo.toml: `ordered-float` 5.5
  needs 1.90, `biodivine-lib-bdd` 0.6, under `liberty-db`, 1.88). `.ci/run` uses the toolchain
  on PATH if `cargo --version` runs and it is new enough with rustfmt and clippy, resolved to
  its real folder (a rustup proxy finds its toolchain through HOME, which the check empties);
  otherwise it installs Debian's `rustc-web`/`cargo-web`/`rust-web-clippy`/`rustfmt-web`
  (1.96 on Debian 13; Debian's plain `rustc` is 1.85, too old for the lock) and puts `/usr/bin`
  first on PATH. Crates come from crates.io into the empty HOME; the build is `--locked`.
- **Independent cases** (`CF_CASES`, default the folder `shared/cases` beside the clone; read,
  never written): stage `cases` runs each case the check has taken (`c-1-threshold-state`, the
  CMPFFE push threshold in both storage states: `flow/spice/threshold_case.py` re-runs the case's
  deck and criterion on the check's extraction, compares its numbers within the case's tolerance,
  and reads back that the check judges the larger of its own two thresholds; `c-5-leakage`, leakage
  states of the tri-state buffers: `flow/verify/leakage_case.py` re-measures them with every output
  open at the case's gmin and judges the Liberty's values against them; `c-2-gate-limits`, planted
  values just past and inside each named limit, through `flow/limits.py case`; `c-3-kit-copy`,
  copies of the kit's mux2_1 made at run time from the kit's GDS, through
  `flow/klayout/kit_copies.py case`; `c-4-block-sdc`, cf_block's stated constraints against
  `spec/blocks.toml` and its damaged SDC copies, through `flow/openroad/sdc_check.py case`;
  `c-6-kit-copy-specks`, kit cells with specks on every layer, through `kit_copies.py case`;
  `c-7-antenna-data`, pins' antenna data in both LEFs, through `flow/verify/antenna_check.py case`;
  `c-8-both-orders`, worst-of-two figures in both orders, through `flow/limits.py pairs`;
  `c-9-cmpffe-liberty`, damaged copies of the double Liberty, through `flow/spice/dlib_entries.py
  case`; `c-10-max-capacitance`, max_capacitance references and damaged copies, through
  `flow/verify/maxcap_case.py`; `c-11-more-limits`, the function levels and the push criterion,
  through `flow/limits.py case`; `c-12-bad-specs`, specs the tool must refuse, through
  `flow/spec_case.py`). A case folder that is not there fails the stage.
- **Python**: `python3` (standard library only) and `$PYTHON_EXE` (default `/opt/eda/bin/python`)
  with the `klayout` module for our KLayout scripts; without it, a venv with klayout from PyPI.

A missing kit stops every entry point (the Makefile, each `flow/` script, `crossfinger liberty`)
with one line (stage `nokit`), e.g.
`PDK=nokit make` prints `Makefile:10: *** no process kit at /opt/pdk/nokit (set PDK_ROOT and PDK).  Stop.`

## Tree

| path | what |
|---|---|
| `src/geom` | `Nm` (integer nm), `Point`, `Rect`, flat `Layout`, `Region` booleans |
| `src/tech` | layers (GDS numbers, Magic names) and `rules.rs`: design rules as named data with kit rule IDs |
| `src/pcell` | `Mos`/`DiffStrip` (fingered `nfet_01v8`, `pfet_01v8_hvt`, shared diffusion), `Tap`, `GuardRing`, `ViaStack` |
| `src/emit` | GDS (gds21), Magic `.mag` (our writer), staging writes (nothing half-written) |
| `src/compose` | the symbolic composer and the single-height `unithd` template |
| `src/route` | the in-cell grid maze router (li1 first, met1 where li1 cannot close a net; negotiated congestion) |
| `src/cells` | the library's cells as blocks and plans (`mux.rs`: mux family, tri-states; `cmpffe.rs`: the double-height CMPFFE and its bias cell `cf__cmbias_1`) |
| `src/charz` | characterisation: our code driving ngspice, NLDM tables; `models.rs`: the kit's model library cut to our two devices |
| `src/emit` | GDS, `.mag`, LEF (lef21; each signal pin's antenna data traced in `emit::antenna`), Liberty (liberty-db) |
| `src/gallery.rs` | the PCell gallery read from `tests/cases/gallery.txt` |
| `src/damage.rs` | damaged copies for the checks to catch (`flow/faults.py`: the fault campaign) |
| `src/bin/crossfinger.rs` | the command line |
| `flow/magic`, `flow/klayout`, `flow/netgen` | sign-off scripts by tool; `flow/signoff.py` runs them on a cell set |
| `flow/spice` | ngspice benches: function vs Verilog (`funcsim.py`), `compare.py`, arc re-simulation, CMPFFE (`cmpffe.py`; `threshold_case.py`, the independent threshold case); `models_check.py` (cut library vs kit's), `libdiff.py` (two Liberty files entry by entry) |
| `flow/sta`, `flow/openroad` | OpenSTA check; ORFS blocks (`block.sh` on a design folder): every single-height cell of ours (`block/`, stage `block`), the double-height cells on SITE `cf_dbl` (`dblock/`, stage `dblock`) |
| `cells/<family>` | schematics written from the circuit (`.spice`), Verilog models, design notes |
| `lib/` | committed views: LEF (single height on `unithd`; `crossfinger_sky130_double.lef` on our SITE `cf_dbl`), Liberty at tt/ss/ff (`crossfinger_sky130__*.lib`; the double-height cells in `crossfinger_sky130_double__*.lib`, I_IN the clock pin; regenerated by `make`, compared by the check, never rewritten by it) |
| `reports/` | written by the check into `build/check/reports/` and compared with these byte for byte (`make reports` copies them): `compare.md`, `cmpffe.md`, `cmpffe_schematic.md`, `faults.md` (fault campaign), `datasheet.md` (per cell: size, pins, tt/ss arcs, energy), `kitset.md` (the kit set beside the kit's cells; compared but for its route time column), `driven.md` (each cell behind the kit's buf_1 against the kit's cell, and input capacitance) |
| `spec/library.toml` | what the library must hold: cells with their drives, corners, views, planted faults, design figures (stage `inventory`) |
| `spec/blocks.toml` | the sign-off blocks' constraints: clocks, I/O delays, output load, corner (Liberty, RC), derates (stage `blocksdc`) |
| `spec/limits.toml` | every limit a gate of the check judges by, with literal values just past it and just inside it on each side (stage `limits`, `flow/limits.py`) |
| `flow/gates.toml` | the manifest: every gate the check must decide (`flow/gates.py`; judged by `flow/summary.py`) |
| `OPEN.md` | the one list of what is not there yet: design figures not met and items of the spec not built, with target, measured value, command and source (read by `flow/open_list.py`; printed by the check) |
| `tests/cases` | test inputs we write; `tests/cases/kitset`: the kit set, the kit's basic cells as specs beside netlists written from the circuit (its README: targets, the probe) |

## Dependencies

`gds21` and `lef21` are pinned to `=3.0.0-pre.2`, the version crates.io serves. Known limits of
lef21 pre.2 (writes `MACRO name ;` with a stray semicolon, cannot write PATH shapes): our LEF
writer uses RECT shapes only and fixes the MACRO line after writing.

## What `make check` proves
Unit and CLI tests; fmt and clippy; byte-identical rebuilds; every gallery cell and library cell
clean in Magic `drc(full)` and the kit's KLayout deck (library cells between kit taps and in an
abutment array); every signal pin of every cell reachable by OpenROAD's detailed router
(`pin_access`); no cell wider in sites than its kit counterpart unless `OPEN.md` lists its width
(`widths`), LVS against reference or netlists written from the circuit, the `.mag` round trip; the kit set
(`kitset`: 17 of the kit's basic cells, INV x1 to x8 through MUX2I, written as specs at the kit's
device sizes and built as one set by `crossfinger cellset`: each composes and routes and is no
wider than the kit's cell, else `OPEN.md` lists it, and a listed cell that routes fails (all 17
route and sign off; 15 in the kit's width, the MUX2I a site narrower; O21AI and O22AI a site
wider, listed); each
circuit netlist has the kit cell's ports and sizes; each built cell signed off as the library's;
`reports/kitset.md` puts sites and signal met1 beside the kit's; damaged copies on made-up
results and on the probe `cf__test_inv`, a W 1.01 % up in its netlist caught by LVS, 1.00 % up
passed, and a li1 gap 5 nm under li.3 caught by both DRCs, at li.3 passed); the
extracted cells' function in ngspice against their Verilog models; LEF against GDS; every
signal pin's antenna data in both LEFs (ANTENNAGATEAREA within 1 % of the gate area its net drives
in the schematic, ANTENNADIFFAREA within 5 % of the source/drain Magic extracts on it, each absent
where the net has none; stage `antenna`, `flow/verify/antenna_check.py`, a pin's area removed,
doubled or halved caught naming the pin); Liberty
regenerated byte for byte, read by OpenSTA without warnings, one arc per cell re-simulated
within 10 %, and every arc, state, pin capacitance, leakage state (every output open) and
internal power entry of the single-height cells, and every output's max_capacitance on both sides
(the load at which its worst simulated transition reaches max_transition, within 5 %), against a verifier of its own decks at seeded
table points, each entry type with damaged copies just past its tolerance and controls just inside
(`flow/verify/README.md`); no cell a copy of a kit cell (diff, poly, li1, met1 against every kit cell in each of the four orientations, aligned by its shapes: the moves on which shapes of the same layer and about the same size (20 nm) agree by vote, and the corners of the layers' bounding boxes; a copy under 2 % XOR of the union: the kit's mux2_1 placed, renamed, mirrored either way, turned, moved 5 nm, with a 1 nm speck, and with specks on all four layers at two far corners after a mirror or turn and a move, each caught, our cells beside them passing; `flow/klayout/kit_xor.py`, `kit_copies.py`); the double-height CMPFFE and its bias cell (DRC between
taps and in abutted pairs, LVS, planted faults D<->EN_B and M6 cut caught by LVS in the layout
and by simulation in the schematic; their LEF on our own SITE `cf_dbl`, read by OpenROAD; their Liberty with I_IN as the clock
(current-pulse I_IN->Q tables, D and EN_B setup/hold), read by OpenSTA, which applies the setup
table, and its I_IN->Q table within 10 % of the bench at 5 fF, every leakage state of both cells
and the push's internal energy within 5 % of the bench's operating points and supply integrals,
each entry just past 5 % caught and just inside passing; every setup and hold entry of D and
EN_B within 8.5 ps of the bench's own bisection in the characteriser's conditions (the push at
1.5 ns, 1 fF on Q: the two bisections' steps apart at most), Q's transitions within 5 % of the
bench's at each load of the table, D's and EN_B's capacitance (AC) within 15 % of their charge
over a full edge; each entry type with damaged copies caught naming that entry alone: setup
doubled, EN_B's setup edges swapped, a hold halved or doubled, transitions doubled or halved, a
capacitance doubled or halved; `flow/spice/dlib_entries.py`; D's setup edges differ by 7 ps at
tt, under the tolerance, so a swap of those two alone is not told apart); the CMPFFE benches on the circuit schematic and on the
Magic-extracted layout, every stated requirement of `cells/cmpffe/DESIGN.md` counted at tt, ss
and ff, setup and hold of D simulated for both edges on both, the push threshold in both storage
states (writing 0 and writing 1: the least push that fires clk_p through 50 % of VDD and writes D,
the larger judged; each bound held by one state just past it, a planted fault of one state at one
corner caught naming it) (the design figures among them judged against `OPEN.md`, where the
extracted hold at tt and ss is listed); the independent cases of stage `cases` (below); a block (ORFS sky130hd, every cell
of ours among kit cells) routed with 0 DRT violations and signed off (antenna: `check_antennas`
0 net and 0 pin violations, with every signal pin of ours in the block carrying the gate or
diffusion area its LEF gives, the verdict naming them; Magic, KLayout,
netgen LVS, OpenSTA with SPEF), its SDC, corner (Liberty and RC) and derates those of
`spec/blocks.toml` (stage `blocksdc`, both blocks, planted copies each caught naming what differs); a second block (`cf_dblock`) with four CMPFFE and the bias cell
driving their VBIAS on rows of our SITE `cf_dbl` among kit logic, I_IN from ports, signed off the
same way from the check's own double LEF and Liberty, with OpenSTA timing a push I_IN -> Q -> kit
flip-flop and the setup and hold checks of D against the push; `reports/datasheet.md` lists every cell with positive delays.
Stage `selftest` runs every sign-off script on the kit's sky130_fd_sc_hd__mux2_1, read from the kit
at run time, and on damaged copies of it, each with the exit code and the reason (a named rule, an
LVS mismatch, an XOR layer or the ERROR text) it must give. Every check has a damaged copy it
must catch (a `PASS d_...` line), caught only when the check reports the reason it should (a
named rule such as li.3, a named LVS mismatch such as a pin or net without a match, a named
function mismatch), never on a missing result or a tool error; and a fault campaign damages every library cell five ways
(`PASS f_<class> <cell>` lines, table in `reports/faults.md`): a spacing cut of 5 or 10 nm below
li.3, one li1 rect grown toward its neighbour so that nothing moves off its contacts (Magic and
the KLayout deck must both report li.3 at the gap and no other rule, cell between taps), the only contact of
a poly node removed and two inputs swapped (LVS must name a net or pin without a match and
simulation vs the model must fail; a gate left floating is also simulated held at each rail), a
LEF pin moved off its shape (LEF vs GDS), a Liberty delay halved (arc re-simulation). Controls,
each a legal change to exactly the rule, caught by nothing: a li1 rect grown to exactly li.3 (0
errors of any rule from Magic and from the KLayout deck, every line naming the rules reported)
and a pin moved 0 um (LEF vs GDS passes), on real runs of the tools. The seed (`FAULT_SEED`, default 6) is printed and written in the report.

**What the files say.** Stage `notes` (`flow/notes_check.py`): no tracked file says a person did
the work (schematics and netlists are written from the circuit, not extracted from a layout: that
is what such a sentence says), and the mux family's Sizing table (`cells/mux/DESIGN.md`) equals
the widths of its 17 schematics; a planted sentence, a width 0.01 um off and a cell left out are
each caught.

**Limits held in place.** Every gate that judges a number against a limit (a tolerance, a bound,
a level, a count that must be 0, a slack that must be met) has that limit written in
`spec/limits.toml` with literal values just past it on each side and just inside it; stage
`limits` (`flow/limits.py`) feeds each value through the gate's own judging code (the function
its stage calls: `arc_check.within`, `cmpffe.figure`, `cmpffe.signoff` and `cmpffe.state_held`,
`funcsim.vector_ok` and `funcsim.ran_to_end`, `dlib_check.within`, `verify_lib.judge`,
`driven.verdict`, `widths.no_wider`, `libdiff.within`, `openroad/block_judge.py`,
`sta_check.setup_moved|area_matches|arrived`, `models_check.first_difference`, `faults.near`,
`overlap.flags`, `kit_xor.is_copy`, `kitset.netlist_verdict`; where a bench judges inside ngspice,
the CMPFFE push criterion `cmpffe.push_test` and the setup/hold trial `cmpffe.capture_test`, the
bench's own control lines run in ngspice on the planted values), and each past value must be
refused (`d_limits <gate> <value>`) and each inside value accepted (`c_limits ...`). The values
are written there, not computed from the constant in the code, so a limit moved in the code
(the function check's 80/20 % levels to 55/45 %, arc_check's 10 % to 45 %) fails the check
naming the gate and the value. Two more verdicts keep the list whole:
- `limits held <gate> <module.NAME>`: each gate names the constants of the code that set its
  limit (`holds`; empty only where the limit is no constant: zero, the kit's own value, an
  equality); each, moved 2 % (by 1 when it is 0 or a small count) either way, must turn a
  verdict of the gate's values: the values sit within 2 % of the limit, and the judge reads it.
- `limits scan` (`flow/limit_scan.py`): every module of `flow/` that writes a verdict or stops a
  run is parsed, and every number its comparisons judge by must be a named constant that some
  gate holds; a number typed into a comparison fails, naming file and line. Read: the constants
  and non-integer literals of an ordering comparison, of the arithmetic a local name it reads was
  assigned from, of an argument given to a parameter a flow function's verdict compares, and of
  the default of a float option. Planted modules (a typed level, an unheld constant, one passed
  to a judge, one an option's default) must each be caught, and a module that neither judges
  nor stops (the test arrays' placers) is not read.
- Worst-of-several held in both orders: a gate whose judge picks the worse of several inputs
  (setup and hold over D's edges, the smaller CLK-to-Q, standby's larger state and active's
  smaller, the threshold's two states, the verifier's worst sensitising state, the energy of the
  worst-delay state, the worst driven edge at max_capacitance) takes them together and lists
  every value also with the edges or states exchanged (`swap`; `limits spec` fails a value
  without its other order). `limits mutants` (`flow/limit_mutants.py`) replaces, in turn, every
  selection of the worse input in the functions the gates' judges run (a `max`/`min`, or
  `a if a >= b else b`) by a fixed pick (the first, the last, or the other extreme), and some
  value must then change its verdict or what its line reports; with every pair in one order only
  (`d_limits mutants one_order`) some pick survives, naming the selection. The Liberty writer's
  own worst state (`charz::worst_of`) has a unit test in both orders. Selections outside the
  judges' functions (job slots, deck and report builders, the damaged-copy makers) are not
  mutated; the verifier's damaged copy `d_libverify best` holds the Liberty's worst state.
What the scan does not read, said plainly: numbers inside the text of a deck or script another
tool runs (an ngspice `.meas`, a Tcl `if`) unless a gate holds them as above; integer literals
(counts of parsed fields; a count that must be 0 is held by its stage's damaged copy); and a
limit that reaches a comparison through a call's return value. The independent cases
`c-2-gate-limits` and `c-11-more-limits` (stage `cases`) are judged the same way, value by value.

`OPEN.md` is the one list of what is not there yet: every design figure not met (width, area,
delay, energy, threshold and the like; a sign-off result such as DRC, LVS or function never is
one) and every cell, view, corner and planted fault of `spec/library.toml` not built. A row per
item: its target, the measured value, the command that measures it and its source (a file and
section of this repository that sets the target, e.g. `spec/library.toml, [family.cmpffe]`,
`cells/mux/DESIGN.md, MUX4`; the parser checks both exist). The stages that measure (`widths`,
`cmpffe`, `inventory`) read it through `flow/open_list.py`: an item missed and not listed fails,
a listed item now met or built fails, a row whose target or measured value is not the check's
fails; a missed item that is listed is a PASS that names its row. Stage `inventory`
(`flow/inventory.py`) compares `spec/library.toml` with what is built both ways (every cell,
view, corner, planted fault and design figure; a built cell the spec does not hold fails), with
damaged copies each caught for its reason. Stage `open` checks the list's form and has damaged
copies (a source that is an issue number or a section that does not exist, a met row, a dropped
row, a stale value, a row no stage measures, an LVS row, a malformed row, a listed CMPFFE clk_p
width that is met). The check prints `OPEN.md` whole before its closing line; no release is cut
while it holds a row.

**The manifest.** `flow/gates.toml` lists every gate the check must decide, by stage, with its
kind (gate; damaged copy that must be caught, an id word `d_*`/`f_*`; control that must pass,
`c_*`/`*_control`), as templates expanded over the built cells and corners of `spec/library.toml`
(less the OPEN.md rows of items not built), the gallery, the Rust tests and the stage's own lists
(`python3 flow/gates.py count` prints the gates per stage). A gate's id is the fixed first words
of its verdict line `PASS|FAIL <id> <detail>`. `flow/summary.py` decides the check by it
(`flow/gates.py`, `judge`): a gate with no verdict or with two, a verdict line no gate claims, a
line neither PASS nor FAIL, a recipe line that exited non-zero (`flow/stage_shell.sh` logs every
recipe line's exit status) and `make -k` exiting non-zero each fail; `N passed` counts the gates
with one PASS. Stage `manifest` (`flow/check_manifest.py`) is the check of the check: the
summary on a complete set of verdicts written from the manifest passes, and one verdict
dropped, one extra, one duplicated, make exiting 2, a damaged copy listed as a gate, and stage
`libdiff` run from the Makefile with `false` after its first verdict each turn it red, naming the
gate or the stage. The check writes neither `lib/` nor `reports/` (stage `untouched`: their md5
before and after): its reports go to `build/check/reports/` and stage `reports` compares them
byte for byte with the committed `reports/` (`make reports` copies them there).

Time: from a clean clone on 2 cores with an empty HOME, beside the case folder (`rm -rf ../ci-try
&& git clone -q . ../ci-try && cd ../ci-try && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`; a clone elsewhere needs `CF_CASES` set to the case folder, or stage `cases` fails), at
9957bcf (3319 gates): `.ci/run` with its installs 33 min 46 s, 3319 passed, 0 failed; the stages
33 min 42 s and 3943 s of CPU (`build/check/stages.txt`; stage cases 78 s). On all 8 cores, the
brief's command at 8447f66: 3319 passed, 0 failed, 14 min 21 s with the installs.
Earlier, on all 8 cores at 732379a: 2807 passed,
0 failed, 13 min 45 s with the installs, 4726 s of CPU. Earlier: at 7b4e96d (2382 gates in 48
stages, with stages libverify and driven) on all 8 cores 16 min 15 s, 2382 passed, 0 failed, 5624 s
of CPU, of it stage driven 1836 s (the kit's MUX4 decks then ran 256 transients in one run each; in
runs of at most 24, `driven.py` `PER_RUN`, the stage takes 650 s of CPU on the same inputs) and
libverify about 540 s; at 3154485 (2010
gates in 46 stages, with
the kit set and the li1-first router) 25 min 45 s, 2010 passed, 0 failed (the Rust build 5 min 9 s,
the blocks 244 and 372 s, each single-height Liberty corner 200-220 s of CPU; `.ci/run` with its
installs 25 min 50 s); at 2539e3e (the manifest: 1854 gates in
45 stages, with stages selftest, inventory, manifest, reports and the CMPFFE setup/hold
bisections) 17 min 57 s, 1854 passed, 0 failed (selftest 15 s, jobslots 28 s, inventory,
manifest and reports 2 s, each CMPFFE bench about 80 s of CPU); at 38c358d 17 min 58 s, 1702
passed, 0 failed; at b0b8eb9 15 min 25 s (before stages bench and libdiff; the same stages ran 10-20 %
slower in the later run); at 9b4b077, before the characterisation was sped up (0a3a589: the cut
model library, truncation-error step control, table runs pooled), 32 min 34 s. The Rust build takes the
first 3.5 min, the three single-height Liberty corners 113-162 s of CPU each, the two blocks
151-202 s (`build/check/stages.txt` of those runs). On all 8 cores at 38c358d: 7 min 0 s.
`build/check/times.txt`
gives when each stage ended; `build/check/stages.txt` each stage's start, end, span and CPU time
(every recipe line of the check runs under `flow/stage_shell.sh`, which logs its target, wall and
CPU time and its exit status).
Stage `kitset` (the kit set built, judged, signed off, its probe's damaged copies) takes about
61 s of CPU in that run (the set's build 13.5 s, of it the MUX2I's search most, the sign-off
32.7 s, the probe 13.9 s); `taskset -c 0,1 make build/check/kitset/results.txt` alone, with
`build/kitset` removed, 31 s.

### Cost: `make bench`

A benchmark, not a test: `make bench` characterises every corner alone (single-height cells with
`crossfinger liberty`, double-height with `flow/spice/cmpffe_lib.py`, into `build/bench`, never
`lib/`), prints the wall and CPU time of each, then the last check's `build/check/stages.txt`.
Stage `bench` runs its script on one cell at tt (a smoke run: its table must give the corner's
times) and on netlists from an empty folder (it must stop, naming `crossfinger liberty` and its
log).

### Simulation speed

Every ngspice run loads the kit's models through `build/models/sky130.lib.spice`, written by
`crossfinger models`: the corner sections of the kit's combined library with every included file
inlined and every `.subckt`/`.model` block that `nfet_01v8` and `pfet_01v8_hvt` cannot reach left
out (2 of 290 kept; every `.param` and `.option` kept as it stands). ngspice reads it in ~0.1 s
instead of ~4 s. The Makefile exports it as `CF_MODELS` (`flow/kit.py`: `models()`), and passes
it to `crossfinger liberty --models`. Stage `models` runs a MUX2 (operating point and transient,
every value to 9 digits) on it and on the kit's own library at tt, ss and ff: identical; damaged
copies, each caught: the nfet threshold 0.1 mV up (a value differs) and a library cut to
`nfet_01v8` alone (ngspice names the missing `pfet_01v8_hvt`); control: a comment added changes
no value. Extractions for simulation (`flow/magic/cap.sh`) write their capacitors in a fixed
order (`flow/magic/canon.py`): Magic's own order changes from run to run, and the simulator's
steps with it.

`flow/spice/libdiff.py OLD NEW` compares two Liberty files entry by entry (delay and transition
within 1 %, power, capacitance and leakage within 3 %, an arc whose sense or type changed as
entries missing and added). Stage `libdiff` holds it to its limits on the committed tt Liberty:
one entry 1.01 % up or down and a power entry 3.01 % up caught and named, 0.99 % and 2.99 %
passed, a flipped unate sense caught.

## Command line

`crossfinger --help` (also `-h`, `help`) lists every subcommand with one line on what it does
and exits 0; an unknown subcommand prints that list and exits non-zero.

```sh
crossfinger gallery tests/cases/gallery.txt --out build/gallery
crossfinger mos --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 [--variant alone|ring|pair] --out DIR
crossfinger cells --out build/cells [--only NAME,... [--plan P]]  # single-height library cells, LEF (--plan 1,-2: another plan)
crossfinger cell SPEC --out DIR                          # one cell from a spec file (tests/cases/*.cell)
crossfinger cellset DIR --out DIR   # every DIR/*.cell as one set past the cells that fail: routes.txt, failed.txt, cells.lef
crossfinger double --out build/double [--only NAME,...]  # double-height cells (cf__cmpffe_1, cf__cmbias_1)
crossfinger search --only NAME [--plans P;P] [--limit N] [--gap UM] [--room K:UM,...]  # which plans route; writes nothing
crossfinger damage shift|nocontact|refw|magrect|novia|swap:A,B|space:LAYER:NM|contact:N|polycut:X,Y;... --from DIR --cell NAME --out DIR
crossfinger damage --spec FILE --from DIR --out DIR      # lines `cell kind`: many cells, one set
crossfinger liberty --netlists DIR --widths FILE --corner C --out FILE [--models FILE] [--accuracy tables|reference] [--work DIR] [--only NAME,...]
crossfinger models --out FILE [--corners tt,ss,ff] [--devices nfet_01v8,pfet_01v8_hvt]  # the kit's models cut to our devices
crossfinger rules      # the design rules the generators use, with kit IDs
```

A cell spec (`tests/cases/*.cell`; syntax in `src/compose/mod.rs`) gives each row as
`net [gate] net ...` per diffusion strip (`|` between strips, `~` an uncontacted node, `@0.42` a
strip's own width), the device sizes and the pins. The composer takes two rows of gate contacts
between the diffusions where they fit (Wn + Wp up to about 1.1 um: the library's cells) and one
row up to the kit's 0.65 + 1.0 um, where gate lines of one net are joined in poly under one
contact and a split column's P gate stands beside its N gate. `crossfinger cell` composes the
rows as written and with strips mirrored, under each gate-contact plan (which li1 passes through
the contact row it keeps), and routes them narrowest first; when none routes, the error names
every order it tried (`CF_TRIES=1` prints each failure as it happens).

**`--out` never removes a file we did not write.** Every output folder is written whole into
`DIR.partial`, which then replaces `DIR`, and holds the marker file `.crossfinger-out`. A run
replaces `DIR` only when it does not exist, is empty, or holds that marker (a previous output
of ours, with whatever the flow later put into it: `make` re-runs over `build/cells` this way).
Refused, and left as they are: a folder holding anything else, a file, the working folder and
every folder holding it (`.`, `..`, `/`, compared canonicalised), and a `DIR.partial` that is not
ours. `liberty --out FILE` replaces only a file whose first line reads `generated by crossfinger`.
A `build/` written before the marker existed is refused once: remove it (`rm -rf build`).

Bad input stops with the rule or limit and the value, exits non-zero and writes nothing, e.g.
`diff/tap.2: W 0.3 um < 0.42 um`, `max.w: W 1000000.0 um > 100.0 um (...)`,
`cf__ebufn_1: plan 0: block 0 is out of range (the cell has blocks 1..=2, ...)`,
``--only: no cell named `cf__mux2_l` (known: ...)``, `mos: unknown option --colour (known: ...)`.
A cell spec is refused before anything is drawn when a pin is listed twice (`pin A is listed
twice in `pins``), when `pins` holds no output (`no output pin`), and when a net gates a device
but is neither a pin nor a source or drain of any device in the cell (`net B gates 2 device(s)
but is neither a pin nor driven in the cell ...: a floating gate`). A plan names every block of the cell once (`1,-2`: block 2 drawn right to left); `damage
space:LAYER:NM` grows one rect of LAYER (li1, met1, poly) toward a neighbour shape to a gap of the
rule less NM, from 0 (a legal growth to exactly the rule) to one nm under the rule; the grown rect
keeps its contacts, stays inside the cell and the rule away from every other shape (on poly also
poly.4/poly.5 away from diffusion and tap: no new gate), else the damage is refused. Every I/O error
names its path. Sizes and counts have stated limits, so that a typo cannot run without bound:

| id | limit | why |
|---|---|---|
| `max.w`, `max.l` | W (per finger) and L of a gallery or `mos` device at most 100 um | the kit's nfet_01v8/pfet_01v8_hvt models are binned up to 100 um (`wmax`, `lmax`) |
| `max.nf` | at most 32 fingers (a pair: twice) | four times the gallery's largest device (nf 8) |
| `max.cells` | at most 1000 cells in a gallery file or spec files in a `cellset` folder, counted before any is drawn | four times the committed gallery (250); the set is one array for DRC |
| `max.tap`, `max.ring` | a tap, or a ring's `inner=` corner, at most 1000 um | past any tap or ring of a cell |
| `max.via` | at most 16 cuts a side of a via stack | past any via stack a cell of ours uses |
| `max.len` | a length on the command line or in a gallery file at most 7 digits before the point | `Nm::parse_um` would read a longer one as 0 |
| `max.gap` | `--gap`, `--room`, a spec's `gap` at most 10 um | past the widest library cell's whole width; the router's grid grows with it |
| `max.sites` | a composed cell at most 100 sites wide, checked before routing | five times the widest library cell (cf__mux4_2, 20 sites) |
| `MAX_ROUTE_TRIES` | `build` routes at most 16 compositions of one cell (orders times plans, narrowest first) | a failed route costs up to the router's round limit |
| `MAX_MIRROR_STRIPS` | every mirrored combination of up to 4 strips (16 orders); past that each strip alone | the orders grow as 2^strips |
| `MAX_BAND_PLANS` | at most 12 gate-contact plans per order (corridor choices, then none) | the choices grow as a product over the crossing nets |
| `MAX_WIDEN` | the one-row contact plan widens the cell by at most 1.2 um (120 steps of 10 nm) | past it the cell is wider than any kit counterpart |

The limits are named constants next to the code they guard (`src/gallery.rs`, `src/cells/mod.rs`,
`src/compose/mod.rs`).
