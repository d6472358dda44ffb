* cf__cmbias_1: reference generator for the CMPFFE bias track (VBIAS).
* Hand-written schematic. Mr1 replicates the drop of the flip-flops' enable switch M3, Mr2 is
* the diode the flip-flops' M4 mirrors, Mr3 a long NMOS that sets the reference current.
.subckt cf__cmbias_1 VBIAS VGND VNB VPB VPWR
XMr1 r1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMr2 VBIAS VBIAS r1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
XMr3 VBIAS VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4
.ends cf__cmbias_1
