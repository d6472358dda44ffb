// cf_dblock: sign-off block of the double-height cells on their own SITE cf_dbl.
//
//   kit regs     rd (4 b) <= d ^ q, ren <= en              <- kit DFFs (clk)
//   ours         u_bias: cf__cmbias_1, its VBIAS drives all four flip-flops' VBIAS
//                u_ff[i]: cf__cmpffe_1, I_IN from port i_in[i] (a current pulse: the
//                ideal current source is outside the block), D from rd[i], EN_B from a
//                kit inverter of ren
//   kit logic    q <= fq ^ rotate(fq), par <= ^fq          -> kit DFFs (clk)
//
// I_IN and VBIAS are analog nets: the flow must neither buffer nor resize them
// (dont_touch in floorplan.tcl of this folder; CTS builds the tree of clk only).
`timescale 1ns / 1ps
module cf_dblock (
    input  wire       clk,
    input  wire [3:0] i_in,
    input  wire [3:0] d,
    input  wire       en,
    output reg  [3:0] q,
    output reg        par
);
    reg [3:0] rd;
    reg       ren;
    always @(posedge clk) begin
        rd  <= d ^ q;                 // feedback: real sequential logic
        ren <= en;
    end
    wire en_b = ~ren;                 // kit inverter drives EN_B

    // ---------------- our cells ----------------
    wire       vbias;
    wire [3:0] fq;
    cf__cmbias_1 u_bias (.VBIAS(vbias));
    cf__cmpffe_1 u_ff0 (.I_IN(i_in[0]), .D(rd[0]), .EN_B(en_b), .VBIAS(vbias), .Q(fq[0]));
    cf__cmpffe_1 u_ff1 (.I_IN(i_in[1]), .D(rd[1]), .EN_B(en_b), .VBIAS(vbias), .Q(fq[1]));
    cf__cmpffe_1 u_ff2 (.I_IN(i_in[2]), .D(rd[2]), .EN_B(en_b), .VBIAS(vbias), .Q(fq[2]));
    cf__cmpffe_1 u_ff3 (.I_IN(i_in[3]), .D(rd[3]), .EN_B(en_b), .VBIAS(vbias), .Q(fq[3]));

    // ---------------- kit logic + output regs ----------------
    always @(posedge clk) begin
        q   <= fq ^ {fq[2:0], fq[3]};
        par <= ^fq;
    end
endmodule
