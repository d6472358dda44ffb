* cft__inv_1: Y = !A, the kit's inv_1 device sizes (N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit.
.subckt cft__inv_1 A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__inv_1
