* cf__einvp_4: Z = TE ? !A : z
* Drive 4: the tri-state stack four times (each with its own series node).
* Each stack: enable device on the rail, data device next to Z (faster rise); P devices W=0.58.
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__einvp_4 A TE VGND VNB VPB VPWR Z
XNt0 TEB TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPt0 TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XNe_0 n1_0 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe_1 n1_1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe_2 n1_2 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNe_3 n1_3 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_0 Z A n1_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_1 Z A n1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_2 Z A n1_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa_3 Z A n1_3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPe_0 p1_0 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPe_1 p1_1 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPe_2 p1_2 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPe_3 p1_3 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPa_0 Z A p1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPa_1 Z A p1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPa_2 Z A p1_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XPa_3 Z A p1_3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
.ends cf__einvp_4
