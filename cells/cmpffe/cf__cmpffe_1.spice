* cf__cmpffe_1: current-mode pulsed flip-flop with active-low enable (after Fig. 3 of
* "Low-Power Clock Distribution Using a Current-Pulsed Clocked Flip-Flop", Section III-A),
* re-sized for SKY130 and made to fire on the PUSH phase of the clock current.
* Schematic written from the circuit (LVS and simulation reference), one X line per drawn finger: the
* comparator row uses 0.5 um fingers, the logic row 0.42 um. See DESIGN.md.
*
* Current comparator: a push into I_IN raises it (Zin = 1/(gm1+gm2)); M5 mirrors M2 and sinks
* more than M4's reference I1, so node B falls. A1 (B->C), A2 (C->E), X1 (E->clk_p): clk_p
* rises. X2 makes clk_pb, which turns on the feedback M6 and pulls B back up: a pulse.
* EN_B high opens M3, which feeds the comparator's bias branches (M1, M4), M7 holds C low and
* M8 holds B high (from VPWR, through the inverted enable ENI): no pulse, no static comparator
* current, Q held; and B starts high when the cell wakes, so waking fires no pulse. M6 and A1p
* are sourced from VPWR (a stronger end of pulse): in standby B is high and clk_pb is high, so
* both are off.
* The cell ties its own substrate and well (a tap column in the logic row: it is wider than
* the kit's tap distance), so the bulks are VGND and VPWR and there are no VNB/VPB pins.
.subckt cf__cmpffe_1 I_IN D EN_B Q VBIAS VGND VPWR
* comparator row (W 0.5 um fingers)
XM3_0 vsw EN_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM3_1 vsw EN_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM3_2 vsw EN_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM3_3 vsw EN_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM1_0 I_IN I_IN vsw VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.3
XM1_1 I_IN I_IN vsw VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.3
XM2_0 I_IN I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XM2_1 I_IN I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
* M4's gate takes VBIAS only while enabled; in standby it is pulled to VPWR, so the clamp M8
* on B finds no path through M4 and M1 to ground.
XM4_0 B G4 vsw VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5
XM4_1 B G4 vsw VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5
XMgn_0 G4 ENI VBIAS VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMgn_1 G4 ENI VBIAS VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMgp G4 ENI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM5_0 B I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XM5_1 B I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XM5_2 B I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XM5_3 B I_IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XM6_0 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_1 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_2 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_3 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_4 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_5 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_6 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XM6_7 B clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XA1p_0 C B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XA1p_1 C B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XA1n_0 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1n_1 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1n_2 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1n_3 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1n_4 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA1n_5 C B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM7_0 C EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM7_1 C EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM7_2 C EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM8 B ENI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* In standby I_IN is held at ground, so clock pushes in standby cannot turn on M5 (nor charge
* the comparator's supply through M1).
XM9_0 I_IN EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM9_1 I_IN EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM9_2 I_IN EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* enable inverter (comparator row, 0.5 um)
XEn ENI EN_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XEp ENI EN_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XA2p_0 E C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2p_1 E C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2p_2 E C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2p_3 E C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2p_4 E C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2n_0 E C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2n_1 E C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX1p_0 clk_p E VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX1p_1 clk_p E VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX1p_2 clk_p E VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX1p_3 clk_p E VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX1n_0 clk_p E VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX1n_1 clk_p E VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX1n_2 clk_p E VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX1n_3 clk_p E VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2p_0 clk_pb clk_p VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX2p_1 clk_pb clk_p VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XX2n_0 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2n_1 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2n_2 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2n_3 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2n_4 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2n_5 clk_pb clk_p VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Mep: while the pulse is on, clk_pb pulls E up, so the pulse ends two stages sooner than
* through M6 and B (sizing pass 4, DESIGN.md); L 0.18 was chosen against the ff threshold
* (by the former criterion, DESIGN.md, Sizing pass 4).
* Seven dummy N (all terminals VGND: off) under seven of them: the logic row's N and P share
* gate columns.
XMep_0 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_1 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_2 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_3 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_4 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_5 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_6 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMep_7 E clk_pb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNd_0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_1 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_2 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_3 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_4 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_5 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd_6 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* register stage: a clocked inverter writes !D into SB during the pulse (two stacks)
XRn1_0 n1_0 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRn2_0 SB clk_p n1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRp1_0 p1_0 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRp2_0 SB clk_pb p1_0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRn1_1 n1_1 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRn2_1 SB clk_p n1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRp1_1 p1_1 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRp2_1 SB clk_pb p1_1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* storage cell: S = !SB, and a clocked inverter S -> SB that holds outside the pulse
XSn S SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp S SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFn1 n2 S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFn2 SB clk_pb n2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFp1 p2 S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFp2 SB clk_p p2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
XQn Q SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQp Q SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__cmpffe_1
