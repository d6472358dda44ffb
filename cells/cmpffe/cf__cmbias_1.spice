* cf__cmbias_1: reference generator for the CMPFFE bias track (VBIAS).
* Schematic written from the circuit, one X line per drawn finger (0.5 um wide). Mr1 replicates the drop of
* the flip-flops' enable switch M3, Mr2 is the diode the flip-flops' M4 mirrors, Mr3 a long
* NMOS (six 0.8 um segments in series, 4.8 um) that sets the reference current.
.subckt cf__cmbias_1 VBIAS VGND VNB VPB VPWR
XMr1_0 r1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMr1_1 r1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMr1_2 r1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMr1_3 r1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMr2_0 VBIAS VBIAS r1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5
XMr2_1 VBIAS VBIAS r1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5
XMr3_0 VBIAS VPWR s1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
XMr3_1 s1 VPWR s2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
XMr3_2 s2 VPWR s3 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
XMr3_3 s3 VPWR s4 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
XMr3_4 s4 VPWR s5 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
XMr3_5 s5 VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.8
.ends cf__cmbias_1
