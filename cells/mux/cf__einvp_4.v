// cf__einvp_4: tri-state inverter, enabled high: Z = TE ? !A : z
`timescale 1ns / 1ps
module cf__einvp_4 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    input A, input TE, output Z
);
    assign Z = TE ? !A : 1'bz;
endmodule
