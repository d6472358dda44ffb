* cft__nand2_2: Y = !(A & B), two fingers a device, the kit's nand2_2 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: two N stacks (B on VGND, A on Y),
* each with its own series node.
.subckt cft__nand2_2 A B Y VGND VNB VPB VPWR
XNb0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa1 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb1 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPb0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__nand2_2
