# CMPFFE in SKY130: sizing and why

Numbers measured with `python3 flow/spice/cmpffe.py --netlists cells/cmpffe --models cells/cmpffe
--out build/x/res.txt --report reports/cmpffe.md` (ngspice, combined models, the hand schematic:
the layout does not exist yet, so these are schematic numbers; `reports/cmpffe.md` has the table).

## Polarity: the positive-edge cell fires on the PUSH
A push into I_IN raises it; M2 (NMOS diode) carries more, M1 (PMOS diode) less, and any direct
mirror of either pulls node B *down* (`../shared/CMPFFE-NOTES.md`). So B rests high (M4's I1
above M5's rest current) and the cell fires when B falls: A1, A2, X1 are three inversions from B
to clk_p, X2 gives clk_pb, and the feedback M6 is a PMOS that pulls B back up and ends the pulse.
The function check proves the cell fires on push and not on pull (events 1, 4, 8 of the sequence
are pulls and leave Q unchanged); the negative-edge cell will mirror this on the pull.

## Devices (W/L um; hvt PMOS)
| device | size | role |
|---|---|---|
| M1 / M2 | 1 / 0.3 | input diodes, Zin = 1/(gm1+gm2); L = 2 Lmin as in the paper |
| M5 | 1 / 0.3 | mirror of M2 (I2) |
| M4 | 1 / 0.5 | I1 from the global VBIAS (mirror of the bias cell's Mr2) |
| M3 | 2 / 0.15 | enable switch (EN_B), feeds M1, M4, M6 and A1; replica Mr1 in the bias cell |
| M6 | 1.68 / 0.15 | pulse feedback; 0.84 gave a 322 ps pulse at ss (over the 300 ps bound) |
| M7 | 0.42 | standby clamp of C |
| M8, Mgn/Mgp, ENI inverter | 0.42 | standby: B held high, M4's gate to VPWR (no path for M8's current), so waking fires no pulse |
| M9 | 1 / 0.15 | standby: I_IN held at ground, pushes in standby reach nothing |
| register / storage | 0.42 (register PMOS 0.84) | clocked inverter D -> SB in the pulse; clocked feedback holds outside it; 0.42 register PMOS could not write a 0 in the 281 ps ss pulse |
| bias cell Mr1 / Mr2 / Mr3 | 2/0.15, 1/0.5, 0.42/4 | replica of M3, diode, long NMOS setting Iref1 |

Found on the way (each a failing check first): waking from standby fired a spurious pulse (B
floated low in standby) -> M8 clamp; M8 then drew 3 uA through M4 and M1 -> M4's gate switched
to VPWR in standby; a push during standby half-wrote the storage cell at ss through M1 charging
the comparator supply -> M9 grounds I_IN in standby.

## Stated requirements (checked at tt, ss, ff)
VBIAS 0.2..1.2 V and bias current 0.2..20 uA; standby current at most 5 % of active; push
threshold 1..25 uA (half the 50 uA nominal push); clk_p narrower than 0.75 of the 0.4 ns push;
Zin from AC within 10 % of 1/(gm1+gm2); Q over a 12-event D/EN_B/push/pull sequence equal to the
Verilog model.

## Left for the next session (issue 5)
The double-height layout (`cf__cmpffe_1`, its SITE, VBIAS on met2), `cf__cmbias_1` layout,
LVS, measurements on the extracted netlist, Liberty with I_IN as clock, and the block.
