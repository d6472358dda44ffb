* cf__mux4_2: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
* Schematic written from the circuit (LVS reference). Nets: see the cell's plan in src/cells/mux.rs.
.subckt cf__mux4_2 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
XNs00 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs00 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNs10 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs10 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa0 M0 S0B A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa0 M0 S0 A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa1 M0 S0 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa1 M0 S0B A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa2 M1 S0B A2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa2 M1 S0 A2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNa3 M1 S0 A3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa3 M1 S0B A3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNm0 M S1B M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPm0 M S1 M0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNm1 M S1 M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPm1 M S1B M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNb0 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb0 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNx0 X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPx0 X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNx1 X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPx1 X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__mux4_2
