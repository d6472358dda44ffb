* cf__test_inv (tests/cases/inv.cell): Y = !A, N and P 0.42 um. The probe of stage kitset's
* damaged copies (tests/cases/kitset/README.md, The probe).
* Schematic written from the circuit (LVS reference), from the circuit.
.subckt cf__test_inv A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cf__test_inv
