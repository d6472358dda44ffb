* cft__o22ai_1: Y = !((A1 | A2) & (B1 | B2)), the kit's o22ai_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: N: A1 and A2 from VGND to N1, B1 and
* B2 from N1 to Y; P stacks A1 on VPWR, A2 on Y and B1 on VPWR, B2 on Y.
.subckt cft__o22ai_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XNa1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb2 Y B2 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb1 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb2 Y B2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb1 p2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__o22ai_1
