# Liberty verifier (stage `libverify` of `make check`)

The characteriser (`src/charz`) writes the Liberty; this verifier checks it with decks and
measurement code of its own. It shares with the characteriser only the extracted netlists
(`build/check/cells_sim/ext/*.cap.spice`), the cut model library (`build/models/sky130.lib.spice`,
through `CF_MODELS`) and the Liberty reader `flow/spice/liberty.py`.

## Files

| file | what |
|---|---|
| `verify_lib.py` | the verifier: plan, decks, waveform measurement, comparison, verdicts; `TOL` is the one table of tolerances |
| `damage.py` | damaged copies of the check's tt Liberty and controls, each judged by `verify_lib.py` |
| `test_verify_lib.py` | unit tests of the logic (no simulation): gate `libverify unit` |

Makefile: `$(CHK)/libverify/<corner>.txt` (one per corner) and `$(CHK)/libverify/damaged.txt`;
manifest: `[stage.libverify]` in `flow/gates.toml`.

## What is compared

For every cell of the Liberty and every output, the Liberty `function` and `three_state` give every
single-input edge that changes the output: combinational (driven to the other level), enable
(released to driven), disable (driven to released). Each Liberty `timing ()` group is matched to
its edges: the related pin, the timing type, and its `when` if any (an arc with no `when` is judged
against the worst of all its sensitising states; one with `when` against the worst state that
`when` names). Per arc, at two table entries drawn by a generator seeded with `SEED` (printed in
the log) and the arc's name, one inner entry (neither index first or last) and one table corner:

| entry type (`TOL` key) | group (verdict) | the simulated value |
|---|---|---|
| `cell_rise` / `cell_fall` | `delay` | input 50 % to output 50 %, worst state |
| `rise_transition` / `fall_transition` | `transition` | output 20-80 %, worst state |
| `enable` | `tristate` | `three_state_enable` cell_rise (Z->1) / cell_fall (Z->0), and its transitions |
| `disable` | `tristate` | `three_state_disable` cell_rise (0->Z) / cell_fall (1->Z); its transitions must be the scalar 0 |
| - | `sense` | `timing_sense` from the output's measured direction after each input edge (combinational: output with the input on every edge = positive_unate, against it = negative_unate, both = non_unate; three-state: the related pin's edge that enables / disables, rising = positive_unate, as the kit's `sky130_fd_sc_hd__einvp_1` / `ebufn_1` write it) |
| `capacitance` | `capacitance` | `rise_capacitance` / `fall_capacitance`: charge the input source gives on its rising / falling edge over VDD, worst sensitising state of every arc of the pin, from the transients at the arcs' inner entries (the charge between two settled states does not depend on slew or load: the input is a gate) |
| `leakage` | `leakage` | each `leakage_power` state (and `cell_leakage_power` against the mean of all states): supply current x VDD at the operating point, every output open, gmin 1e-18 S (from the 1e-15 S point; a run where ngspice falls back to its transient from nothing is no measurement) |
| `power` | `power` | `rise_power` / `fall_power` of every combinational arc's `internal_power` group (same related pin and `when`), at the arc's seeded entries: the supply's energy over the edge (from the same transients as the delays, supply current integrated from the DC point), less the leakage drawn before it over the same time, less C V^2 / 2 of the load (the header's convention), of the sensitising state whose delay is the worst at that entry (the state the tables stand for; the detail gives the most energy of any state beside it) |
| max_capacitance (0.05, 0) | `limits` | per output: max_capacitance against the load at which the worst 20-80 % transition of every driven edge (each sensitising state of its combinational and enable arcs, both edges, the tables' slowest input slew) reaches max_transition (the pin's, else `default_max_transition`): simulated at max_capacitance less and more 10 % (BRACKET), the load interpolated on the line through the two worst transitions; both sides held |

Also a FAIL: an arc the function implies that the Liberty lacks, a Liberty arc no edge can
sensitise, a table for an edge that cannot happen, an edge that does not switch as the function says.

Bench conventions (`cells/mux/DESIGN.md`, "Three-state disable arcs: what the Liberty says"): input
ramp rail to rail in slew / 0.6; a released output pulled by 200 kOhm to the rail opposite its
driven level, disable delay to a 20 % of VDD change from the driven level. Unlike the characteriser
every edge starts from a DC operating point (an enable starts from an output settled at the pull's
rail, never from the tail of a disable) and is its own transient.

Decks: per cell one run per 24 transients (the cell once, its sources re-set between transients;
one model load per run) and one operating-point run for the leakage (every input state an instance
of its own). ngspice `reltol=5e-4 trtol=1 chgtol=1e-18`, a step no larger than 1/50 of the window.
The waveforms go to binary raw files; crossings (linear between time points) and charge integrals
(trapezoids) are computed in Python. Runs are spread over make's job slots (`flow/jobslots.py`),
one thread per ngspice, one folder per run.

## Tolerances (`TOL` in `verify_lib.py`)

A Liberty value L passes against the simulated S when |L - S| <= rel * |S| + abs:

| entry type | rel | abs |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition, enable, disable | 5 % | 2 ps |
| capacitance | 5 % | 0 |
| leakage | 5 % | 0 |
| power | 5 % of the edge's supply energy (entry + C V^2 / 2) | 0.2 fJ |

5 % catches a factor of 2 either way, swapped rise/fall tables where the edges differ by more than
5 % and a best state in place of the worst where the states differ by more than 5 % (each shown
below). A power entry crosses zero across its table (a falling output's, once the load's
C V^2 / 2 passes what the cell draws), so its margin is taken on the edge's supply energy: a
doubled, halved or sign-flipped entry is caught wherever the entry is more than 5 % of that energy
and 0.2 fJ; its verdict line gives the share of the margin used (-1..+1 passes), not a ratio. Measured agreement where nothing is known wrong (below): within 1.1 % on 936 delay and
transition entries, 1.4 % on capacitance.

## Damaged copies (`damage.py`, on the tt Liberty; `libverify/damaged.txt`)

Each scales one entry by the factor that puts its compared point nearest the bound 10 % of the
margin past it (`d_libverify <type>_up|down`, must be caught) or 10 % of the margin inside it
(`c_libverify <type>_up|down`, must pass), for every `TOL` key (cell_rise, cell_fall, transitions on
cf__mux2_1; enable and disable on cf__einvp_1; rise_capacitance, its state of most leakage and
A0->X rise_power (shifted by a constant, as its entries change sign) on cf__mux2_1).
The verifier re-judges them with the simulations of the tt run (`--cache`: byte-identical decks).
Also `d_libverify sense` (cf__mux2_1 A0->X written negative_unate), `d_libverify swap` (cell_rise
and cell_fall exchanged on the first arc whose edges differ by more than the tolerance at both
points: cf__ebufn_2 A->Z), `d_libverify power_swap` (cf__mux2_1 A0->X rise_power and fall_power
exchanged) and `d_libverify best` (cf__mux2_1 S->X cell_fall scaled by its best
sensitising state / its worst, 0.646); max_capacitance is a `TOL` key too (cf__mux2_1's X
just past and inside 5 % of the simulated load on each side: x1.0619 and x0.9512 caught, x1.0518
and x0.9612 passing at tt). Measured (`make build/check/libverify/damaged.txt`): all
24 damaged copies caught, all 20 controls pass (and the unit tests).

## Measured on the check's Liberty

`make build/check/libverify/tt_025C_1v80.txt build/check/libverify/ss_100C_1v60.txt
build/check/libverify/ff_n40C_1v95.txt build/check/libverify/damaged.txt`, seed 20261217, on the
Liberty whose enable arcs start from a settled rail and whose three-state arcs carry their sense;
counts and the ratio range L/S from `build/check/libverify/detail_<corner>.json`:

| entry type | count per corner | tt ratio | ss ratio | ff ratio | FAIL |
|---|---|---|---|---|---|
| cell_rise | 78 | 0.997-1.003 | 1.000-1.006 | 0.997-1.005 | 0 |
| cell_fall | 78 | 0.998-1.002 | 0.999-1.002 | 0.999-1.001 | 0 |
| rise_transition | 78 | 0.992-1.006 | 0.993-1.011 | 0.994-1.003 | 0 |
| fall_transition | 78 | 0.997-1.002 | 0.995-1.005 | 0.998-1.003 | 0 |
| disable (+ 18 scalar-0 transitions) | 36 | 0.999-1.002 | 1.000-1.005 | 1.000-1.004 | 0 |
| enable | 72 | 0.986-1.034 | 0.995-1.006 | 0.985-1.064 | 0 |
| timing_sense | 57 | | | | 0 |
| capacitance | 96 | 0.992-1.018 | 0.990-1.016 | 0.992-1.017 | 0 |
| limits (outputs; max_capacitance / the simulated load, or the tables' end past it) | 17 | 0.991-0.999 | 0.991-0.999 | 0.980-1.000 | 0 |

Every damaged copy caught and every control passed (`libverify/damaged.txt`: 45 PASS, the unit tests among them).
On the Liberty before those fixes the same run failed the enable arcs of cf__einvn_2/_4 and
cf__ebufn_2/_4 at every corner (up to 1.21x too fast), every three-state arc's missing sense
(18 per corner), and every output's transition at max_capacitance (1.65-4.08 ns against 1.5 ns).

### Leakage and internal power

Judged since the characteriser's leakage operating points leave every output open: they had kept
the tables' 1 TOhm from each output to its pull source, so a state whose output is driven high read
VDD^2 / 1 TOhm (3.24 pW at tt) more in the Liberty, up to 2.2x a tri-state buffer's own
(cf__ebufn_1 `A*!TE_B`: 0.005946 nW against 0.002696 nW). Both benches now read the released
tri-state outputs at gmin 1e-18 S, where the devices' own leakage (a few fW at ff) is not gmin's;
at 1e-15 S the two had differed by up to 4.6x on those states at ff. On the regenerated Liberty
(all 17 cells):

| corner | leakage entries (229: every state and cell_leakage_power) L/S | power entries (156): share of the margin used | FAIL |
|---|---|---|---|
| tt | 0.998-1.002 | -0.21..+0.42 | 0 |
| ss | 1.000-1.000 | -0.09..+0.17 | 0 |
| ff | 0.966-1.041 | -0.24..+0.77 | 0 |

(`make check`, `build/check/libverify/detail_<corner>.json`; `libverify/damaged.txt`: 45 PASS,
every damaged copy caught and every control passed.)

The independent case `c-5-leakage` (stage `cases`, `flow/verify/leakage_case.py`) re-measures its
three states with its own gmin (1e-15 S) and judges the Liberty's value against it (0.993-0.996).

## Not done

* The CPU is above a few minutes: the two MUX4 (512 of the 764 transients per corner) dominate.
* The double-height cells' Liberty (I_IN the clock) is not read by this verifier: stage
  `dliberty` (`flow/spice/dlib_check.py`) compares its I_IN->Q delays, D's hold, every leakage
  state and the push's internal energy with the CMPFFE bench (`flow/spice/cmpffe.py`).
