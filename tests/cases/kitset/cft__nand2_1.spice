* cft__nand2_1: Y = !(A & B), the kit's nand2_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: N stack B on VGND, A on Y.
.subckt cft__nand2_1 A B Y VGND VNB VPB VPWR
XNb n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__nand2_1
