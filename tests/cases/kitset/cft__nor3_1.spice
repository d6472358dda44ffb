* cft__nor3_1: Y = !(A | B | C), the kit's nor3_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: P stack A on VPWR, B, C on Y.
.subckt cft__nor3_1 A B C Y VGND VNB VPB VPWR
XNa Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNc Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPc Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__nor3_1
