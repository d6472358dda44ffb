// cf__cmpffe_1: current-mode pulsed flip-flop with active-low enable.
// I_IN carries a push-pull clock current; in this model a push is a rising edge of I_IN.
// On a push with EN_B low, Q takes D; with EN_B high the cell holds Q.
`timescale 1ns / 1ps
module cf__cmpffe_1 (
`ifdef USE_POWER_PINS
    input VPWR, input VGND,
`endif
    input VBIAS,  // the bias track (analog, from cf__cmbias_1): a signal pin in LEF and Liberty
    input I_IN, input D, input EN_B, output reg Q
);
    always @(posedge I_IN) if (!EN_B) Q <= D;
endmodule
