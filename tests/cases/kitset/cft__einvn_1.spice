* cft__einvn_1: Z = TE_B ? released : !A, the kit's einvn_1 device sizes (the TE_B inverter
* N 0.42, P 0.64; the stack N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: TE = !TE_B; each stack with its
* enable device on the rail (N gated by TE, P by TE_B) and A next to Z.
.subckt cft__einvn_1 A TE_B Z VGND VNB VPB VPWR
XNt TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XNe n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPe p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__einvn_1
