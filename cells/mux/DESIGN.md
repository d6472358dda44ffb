# Mux family and tri-state cells: design notes

All numbers below were measured with the commands given; widths are in 0.46 um sites.

## Sizing
Every device is W = 0.42 um, L = 0.15 um (`nfet_01v8`, `pfet_01v8_hvt`); drives 2 and 4 add
output fingers. The single-height template (2.72 um) puts N gate contacts and P gate contacts in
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
| mux2_1 | 10 | 9 | three strips (S inverter, gates, buffer) plus the wide M: 4.24 um of content |
| mux2_2 | 11 | 9 | as mux2_1, one more output finger |
| mux2_4 | 13 | 12 | |
| einvp_1 | 5 | 5 | |
| einvn_1 | 5 | 5 | |
| ebufn_1 | 7 | 8 | |

MUX2 is one site wider than the kit at drives 1 and 4 and two at drive 2: the S inverter cannot
share a diffusion with the transmission gates (their ends carry data nets) nor with the buffer
(which already shares its rail between two devices), so MUX2 has three strips and the wide M.

## MUX4: pending
Five blocks (select inverters, three transmission-gate pairs, buffer). 16 plans at 19 sites
and 8 plans with 0.23 or 0.46 um extra between strips (21 and 23 sites) were tried
(`crossfinger search --only cf__mux4_1 --plans ...`): none routed (170 to 590 conflicts left).
The select nets S0/S0B each reach four gate pads across the cell; in two layers over a single
free li1 track they collide with the data crossings. Not in the library until a plan routes.

## Tri-state cells
EINVP/EINVN are one strip: the enable inverter shares its rail with the data device of the
stack; the stack's middle node is uncontacted (`~`). Their rise delay is 3x the kit's
(0.42 um series P devices; `reports/compare.md`): a Wp of 0.65 is the next step.
