// cf__mux2_2: X = S ? A1 : A0 (transmission-gate mux, buffered output)
`timescale 1ns / 1ps
module cf__mux2_2 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    input A0, input A1, input S, output X
);
    assign X = S ? A1 : A0;
endmodule
