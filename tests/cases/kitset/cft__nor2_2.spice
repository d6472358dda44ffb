* cft__nor2_2: Y = !(A | B), two fingers a device, the kit's nor2_2 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: two P stacks (A on VPWR, B on Y),
* each with its own series node.
.subckt cft__nor2_2 A B Y VGND VNB VPB VPWR
XNa0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb0 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb1 Y B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa1 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__nor2_2
