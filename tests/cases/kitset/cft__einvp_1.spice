* cft__einvp_1: Z = TE ? !A : released, the kit's einvp_1 device sizes (the TE inverter N 0.42,
* P 0.42; the stack N 0.65, P 1.0).
* Schematic written from the circuit (LVS reference), from the circuit: TEB = !TE; each stack with its enable
* device on the rail (N gated by TE, P by TEB) and A next to Z.
.subckt cft__einvp_1 A TE Z VGND VNB VPB VPWR
XNt TEB TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNe n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPe p1 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__einvp_1
