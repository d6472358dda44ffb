* cft__o21ai_1: Y = !((A1 | A2) & B1), the kit's o21ai_1 device sizes (N 0.65; P 1.0, the B1 P 0.7).
* Schematic written from the circuit (LVS reference), from the circuit: N: A1 and A2 from VGND to N1, B1
* from N1 to Y; P stack A1 on VPWR, A2 on Y, and B1 from Y to VPWR.
.subckt cft__o21ai_1 A1 A2 B1 Y VGND VNB VPB VPWR
XNa1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNa2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb1 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPa1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPa2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPb1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
.ends cft__o21ai_1
