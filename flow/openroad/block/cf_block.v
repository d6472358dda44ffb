// cf_block: small sign-off block that instantiates by name every cell of the
// crossfinger_sky130 library (cf__*) between kit flip-flops and kit logic.
//
//   input regs  ra, rb (4 b), rs (3 b), roe      <- kit DFFs from always blocks
//   stage 1     m[i] = cf__mux2_*  (A0 ra[i], A1 rb[i],    S rs[0])   non-inverting
//               n[i] = cf__mux2i_* (A0 rb[i], A1 ra[i+1],  S rs[1])   inverting
//               w[i] = cf__mux4_*  (A0..A3 from ra/rb, S0/S1 from rs)       into q[5], q[6]
//   tri-state   bidirectional port pio[8:0]: driven by cf__einvp_1/_2/_4 / cf__einvn_1/_2/_4 /
//               cf__ebufn_1/_2/_4 while roe = 1 (an external driver owns it otherwise) and
//               read back into register rin: the tri-state nets are consumed.
//   output regs q <= f(m, n, rin, rs[2])  (kit logic + kit DFFs)
//
// One driver per tri-state net, on purpose: OpenROAD's eliminate_dead_logic (ORFS
// floorplan) keeps only a net's *first* driver, so a second tri-state driver of an
// internal net is deleted; and Yosys `check -assert` (ORFS synthesis) rejects two
// cell outputs on one net. A bidirectional port is the real-world single-driver case.
//
// Extending: add one instance in "our cells" and fold its output
// into `mix`/q. block.sh FAILs the `cells` check while any cell of our Liberty has
// no instance in the routed block.
`timescale 1ns / 1ps
module cf_block (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [2:0] sel,
    input  wire       oe,
    inout  wire [8:0] pio,
    output reg  [7:0] q
);
    reg [3:0] ra, rb;
    reg [2:0] rs;
    reg [8:0] rin;
    reg       roe;
    always @(posedge clk) begin
        ra  <= a ^ q[3:0];            // feedback: real sequential logic
        rb  <= b;
        rs  <= sel;
        roe <= oe;
        rin <= pio;                   // read back the tri-state port
    end
    wire roe_n = ~roe;                // kit inverter: enable of the active-low cells

    // ---------------- our cells ----------------
    wire [3:0] m;     // non-inverting muxes
    wire [3:0] n;     // inverting muxes

    cf__mux2_1  u_mux2_1   (.A0(ra[0]), .A1(rb[0]), .S(rs[0]), .X(m[0]));
    cf__mux2_2  u_mux2_2   (.A0(ra[1]), .A1(rb[1]), .S(rs[0]), .X(m[1]));
    cf__mux2_4  u_mux2_4   (.A0(ra[2]), .A1(rb[2]), .S(rs[0]), .X(m[2]));
    cf__mux2_1  u_mux2_1b  (.A0(ra[3]), .A1(rb[3]), .S(rs[0]), .X(m[3]));

    cf__mux2i_1 u_mux2i_1  (.A0(rb[0]), .A1(ra[1]), .S(rs[1]), .Y(n[0]));
    cf__mux2i_2 u_mux2i_2  (.A0(rb[1]), .A1(ra[2]), .S(rs[1]), .Y(n[1]));
    cf__mux2i_4 u_mux2i_4  (.A0(rb[2]), .A1(ra[3]), .S(rs[1]), .Y(n[2]));
    cf__mux2i_1 u_mux2i_1b (.A0(rb[3]), .A1(ra[0]), .S(rs[1]), .Y(n[3]));

    wire [1:0] w;     // 4:1 muxes
    cf__mux4_1  u_mux4_1   (.A0(ra[0]), .A1(rb[1]), .A2(ra[2]), .A3(rb[3]), .S0(rs[0]), .S1(rs[1]), .X(w[0]));
    cf__mux4_2  u_mux4_2   (.A0(rb[0]), .A1(ra[1]), .A2(rb[2]), .A3(ra[3]), .S0(rs[1]), .S1(rs[2]), .X(w[1]));

    cf__einvp_1 u_einvp    (.A(m[0] ^ n[1]), .TE(roe),     .Z(pio[0]));
    cf__einvn_1 u_einvn    (.A(n[0] & m[3]), .TE_B(roe_n), .Z(pio[1]));
    cf__ebufn_1 u_ebufn    (.A(m[1] | n[2]), .TE_B(roe_n), .Z(pio[2]));
    cf__einvp_2 u_einvp2   (.A(m[2] ^ n[3]), .TE(roe),     .Z(pio[3]));
    cf__einvn_2 u_einvn2   (.A(n[1] | m[0]), .TE_B(roe_n), .Z(pio[4]));
    cf__ebufn_2 u_ebufn2   (.A(m[3] & n[0]), .TE_B(roe_n), .Z(pio[5]));
    cf__einvp_4 u_einvp4   (.A(m[1] ^ n[2]), .TE(roe),     .Z(pio[6]));
    cf__einvn_4 u_einvn4   (.A(n[3] | m[2]), .TE_B(roe_n), .Z(pio[7]));
    cf__ebufn_4 u_ebufn4   (.A(m[0] | n[1]), .TE_B(roe_n), .Z(pio[8]));

    // ---------------- kit logic + output regs ----------------
    wire [3:0] mix = (m ^ {n[2:0], n[3]}) + {1'b0, rin[2:0]};
    always @(posedge clk) begin
        q[3:0] <= rs[2] ? mix : (m & ~n);
        q[4]   <= ^rin;
        q[5]   <= ^m ^ w[0];
        q[6]   <= ^n ^ w[1];
        q[7]   <= &{rin, rs[2]};
    end
endmodule
