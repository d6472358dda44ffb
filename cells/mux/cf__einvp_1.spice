* cf__einvp_1: Z = TE ? !A : z
* Each stack: enable device on the rail, data device next to Z (faster rise); P devices W=0.65.
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__einvp_1 A TE VGND VNB VPB VPWR Z
XNt0 TEB TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNe n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe p1 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPa Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends cf__einvp_1
