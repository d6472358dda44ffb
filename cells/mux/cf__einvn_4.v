// cf__einvn_4: tri-state inverter, enabled low: Z = TE_B ? z : !A
`timescale 1ns / 1ps
module cf__einvn_4 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    input A, input TE_B, output Z
);
    assign Z = TE_B ? 1'bz : !A;
endmodule
