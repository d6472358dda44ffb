* cft__a22oi_1: Y = !(A1 & A2 | B1 & B2), the kit's a22oi_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: N stacks A2 on VGND, A1 on Y and B2
* on VGND, B1 on Y; P: A1 and A2 from VPWR to P1, B1 and B2 from P1 to Y.
.subckt cft__a22oi_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XNa2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb1 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb2 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb1 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb2 Y B2 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__a22oi_1
