* cf__ebufn_1: Z = TE_B ? z : A
* Hand-written schematic (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__ebufn_1 A TE_B VGND VNB VPB VPWR Z
XNt0 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa n1 AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe Z TE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa p1 AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPe Z TE_B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__ebufn_1
