* cf__mux2i_1: Y = !(S ? A1 : A0)
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XNs0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs0 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa0 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa0 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa1 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNy0 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPy0 Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__mux2i_1
