* cf__ebufn_2: Z = TE_B ? z : A
* Drive 2: the tri-state stack doubled (two fingers, each with its own series node).
* Each stack: enable device on the rail, data device next to Z (faster rise); P devices W=0.65.
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__ebufn_2 A TE_B VGND VNB VPB VPWR Z
XNt0 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNa0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNe_0 n1_0 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe_1 n1_1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_0 Z AB n1_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_1 Z AB n1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe_0 p1_0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPe_1 p1_1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPa_0 Z AB p1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPa_1 Z AB p1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends cf__ebufn_2
