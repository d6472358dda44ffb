* cft__mux2i_1: Y = !(S ? A1 : A0) in transmission-gate form, every device N 0.65, P 1.0 (the
* kit's mux2i_1 device sizes).
* Schematic written from the circuit (LVS reference), from the circuit: SB = !S; the N gated by SB and the P
* gated by S pass A0 onto M, the N gated by S and the P gated by SB pass A1; Y = !M.
.subckt cft__mux2i_1 A0 A1 S Y VGND VNB VPB VPWR
XNs SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPs SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNa0 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa0 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNa1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa1 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNy Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPy Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cft__mux2i_1
