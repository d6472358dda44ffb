* cf__einvp_1: Z = TE ? !A : z
* Hand-written schematic (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__einvp_1 A TE VGND VNB VPB VPWR Z
XNt0 TEB TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe Z TE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPe Z TEB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__einvp_1
