// cf__mux2i_1: Y = !(S ? A1 : A0) (transmission-gate mux, inverting output)
`timescale 1ns / 1ps
module cf__mux2i_1 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    input A0, input A1, input S, output Y
);
    assign Y = !(S ? A1 : A0);
endmodule
