// cf__mux4_2: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
`timescale 1ns / 1ps
module cf__mux4_2 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND, input VPB, input VNB,
`endif
    input A0, input A1, input A2, input A3, input S0, input S1, output X
);
    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
