// cf__cmbias_1: bias generator (no logic); VBIAS is an analog output.
`timescale 1ns / 1ps
module cf__cmbias_1 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    output VBIAS
);
endmodule
