* cft__nand3_1: Y = !(A & B & C), the kit's nand3_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: N stack C on VGND, B, A on Y.
.subckt cft__nand3_1 A B C Y VGND VNB VPB VPWR
XNc n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPc Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__nand3_1
