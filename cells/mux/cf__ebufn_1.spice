* cf__ebufn_1: Z = TE_B ? z : A
* Each stack: enable device on the rail, data device next to Z (faster rise); P devices W=0.65.
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__ebufn_1 A TE_B VGND VNB VPB VPWR Z
XNt0 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNa0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNe n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa Z AB n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPa Z AB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends cf__ebufn_1
