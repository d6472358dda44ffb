* cf__cmpffe_1: current-mode pulsed flip-flop with active-low enable (after Islam and Guthaus,
* Fig. 3), re-sized for SKY130 and made to fire on the PUSH phase of the clock current.
* Hand-written schematic (LVS and simulation reference). See DESIGN.md.
*
* Current comparator: a push into I_IN raises it (Zin = 1/(gm1+gm2)); M5 mirrors M2 and sinks
* more than M4's reference I1, so node B falls. A1 (B->C), A2 (C->E), X1 (E->clk_p): clk_p
* rises. X2 makes clk_pb, which turns on the feedback M6 and pulls B back up: a pulse.
* EN_B high opens M3, which feeds the whole comparator (M1, M4, M6, A1), M7 holds C low and
* M8 holds B high (from VPWR, through the inverted enable ENI): no pulse, no static comparator
* current, Q held; and B starts high when the cell wakes, so waking fires no pulse.
.subckt cf__cmpffe_1 I_IN D EN_B Q VBIAS VGND VNB VPB VPWR
XM3 vsw EN_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XM1 I_IN I_IN vsw VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3
XM2 I_IN I_IN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.3
XM4 B G4 vsw VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
* M4's gate takes VBIAS only while enabled; in standby it is pulled to VPWR, so the clamp M8
* on B finds no path through M4 and M1 to ground.
XMgn G4 ENI VBIAS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMgp G4 ENI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM5 B I_IN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.3
XM6 B clk_pb vsw VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XA1p C B vsw VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA1n C B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM7 C EN_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEn ENI EN_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEp ENI EN_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM8 B ENI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* In standby I_IN is held at ground, so clock pushes in standby cannot turn on M5 (nor charge
* the comparator's supply through M1).
XM9 I_IN EN_B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XA2p E C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XA2n E C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX1p clk_p E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XX1n clk_p E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2p clk_pb clk_p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XX2n clk_pb clk_p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* register stage: a clocked inverter writes !D into SB during the pulse
XRn1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRn2 SB clk_p n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRp1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XRp2 SB clk_pb p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* storage cell: S = !SB, and a clocked inverter S -> SB that holds outside the pulse
XSn S SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFn1 n2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFn2 SB clk_pb n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFp1 p2 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFp2 SB clk_p p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
XQn Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQp Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__cmpffe_1
