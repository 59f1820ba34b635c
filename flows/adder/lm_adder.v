// Dual-rail early-output ripple-carry adders after Balasubramanian et al.
// (../shared/reference, section 3): single-bit (lm_sbfa, equations (1)-(4))
// and dual-bit (lm_dbfa, equations (5)-(10)) full adders, and the ripple
// adders built from them (lm_adder8: 2 SBFAs + 3 DBFAs; lm_adder32: 2 SBFAs +
// 15 DBFAs, the paper's Adder15).  Rail 1 is true, rail 0 false; all rails 0
// is the spacer (4-phase, return to zero).
//
// The C-elements are lm_c2_1, instantiated by name: with our library they are
// our cells; for the kit-only twin, flows/adder/lm_c2_kit.v defines lm_c2_1
// as the behavioural loop that Yosys maps to kit gates.  The other gates are
// kit cells instantiated by name, so that synthesis keeps each product term
// in one positive gate (a restructured cover could glitch on monotonic
// inputs); the same gates appear in both builds.

// AO22 (the paper's complex gate): y = a1&a2 | b1&b2.
module lm_ao22 (input a1, a2, b1, b2, output y);
    wire n;
    sg13g2_a22oi_1 g (.Y(n), .A1(a1), .A2(a2), .B1(b1), .B2(b2));
    sg13g2_inv_1   i (.Y(y), .A(n));
endmodule

// Sum rails of one bit: the operand pair is equal (e) or differs (d); the sum
// is the carry-in when equal, its inverse when they differ.  Each product
// goes through a C-element, so a sum rail stays valid until both the
// operands' term and the carry-in have returned to the spacer.
module lm_sum (input e, d, c1, c0, output s1, s0);
    wire t_d0, t_e1, t_e0, t_d1;
    lm_c2_1 c_d0 (.A(d), .B(c0), .Y(t_d0));
    lm_c2_1 c_e1 (.A(e), .B(c1), .Y(t_e1));
    lm_c2_1 c_e0 (.A(e), .B(c0), .Y(t_e0));
    lm_c2_1 c_d1 (.A(d), .B(c1), .Y(t_d1));
    sg13g2_or2_1 o1 (.X(s1), .A(t_d0), .B(t_e1));
    sg13g2_or2_1 o0 (.X(s0), .A(t_e0), .B(t_d1));
endmodule

// SBFA: CG1 = A0B0 + A1B1 (equal), CG2 = A0B1 + A1B0 (differ),
// CG3 = COUT1 = A1B1 + CG2.CIN1, CG4 = COUT0 = A0B0 + CG2.CIN0: the carry
// is early when the operands agree.  Four AO22, four C-elements, two ORs.
module lm_sbfa (input a1, a0, b1, b0, cin1, cin0,
                output s1, s0, cout1, cout0);
    wire e, d;
    lm_ao22 cg1 (.a1(a0), .a2(b0), .b1(a1), .b2(b1), .y(e));
    lm_ao22 cg2 (.a1(a0), .a2(b1), .b1(a1), .b2(b0), .y(d));
    lm_ao22 cg3 (.a1(a1), .a2(b1), .b1(d), .b2(cin1), .y(cout1));
    lm_ao22 cg4 (.a1(a0), .a2(b0), .b1(d), .b2(cin0), .y(cout0));
    lm_sum  sum (.e(e), .d(d), .c1(cin1), .c0(cin0), .s1(s1), .s0(s0));
endmodule

// DBFA: bit 0 is an SBFA's sum on CIN; its carry c (c1 = A01B01 + D0.CIN1,
// c0 = A00B00 + D0.CIN0) feeds bit 1's sum.  COUT is flattened so that the
// carry-in passes one AO21 only (the paper's critical gate):
//   COUT21 = (A11B11 + D1.A01B01) + (D1.D0).CIN1          (9)
//   COUT20 = (A10B10 + D1.A00B00) + (D1.D0).CIN0          (10)
module lm_dbfa (input a11, a10, a01, a00, b11, b10, b01, b00, cin1, cin0,
                output s11, s10, s01, s00, cout1, cout0);
    wire e0, d0, e1, d1, p1, p0, c1, c0, dd, g1, g0;
    lm_ao22 e0g (.a1(a01), .a2(b01), .b1(a00), .b2(b00), .y(e0));
    lm_ao22 d0g (.a1(a01), .a2(b00), .b1(a00), .b2(b01), .y(d0));
    lm_ao22 e1g (.a1(a11), .a2(b11), .b1(a10), .b2(b10), .y(e1));
    lm_ao22 d1g (.a1(a11), .a2(b10), .b1(a10), .b2(b11), .y(d1));
    sg13g2_and2_1 p1g (.X(p1), .A(a01), .B(b01));
    sg13g2_and2_1 p0g (.X(p0), .A(a00), .B(b00));
    sg13g2_a21o_1 c1g (.X(c1), .A1(d0), .A2(cin1), .B1(p1));
    sg13g2_a21o_1 c0g (.X(c0), .A1(d0), .A2(cin0), .B1(p0));
    sg13g2_and2_1 ddg (.X(dd), .A(d1), .B(d0));
    lm_ao22 g1g (.a1(a11), .a2(b11), .b1(d1), .b2(p1), .y(g1));
    lm_ao22 g0g (.a1(a10), .a2(b10), .b1(d1), .b2(p0), .y(g0));
    sg13g2_a21o_1 co1 (.X(cout1), .A1(dd), .A2(cin1), .B1(g1));
    sg13g2_a21o_1 co0 (.X(cout0), .A1(dd), .A2(cin0), .B1(g0));
    lm_sum sum0 (.e(e0), .d(d0), .c1(cin1), .c0(cin0), .s1(s01), .s0(s00));
    lm_sum sum1 (.e(e1), .d(d1), .c1(c1), .c0(c0), .s1(s11), .s0(s10));
endmodule

// Ripple adder: NS SBFAs in the least significant bits, then ND DBFAs.
module lm_adder_rca #(parameter NS = 2, ND = 3, N = NS + 2 * ND) (
    input  wire [N-1:0] a1, a0, b1, b0,
    input  wire         cin1, cin0,
    output wire [N-1:0] s1, s0,
    output wire         cout1, cout0
);
    wire [NS+ND:0] k1, k0;         // the carry into each stage
    assign k1[0] = cin1, k0[0] = cin0;
    genvar i;
    generate
        for (i = 0; i < NS; i = i + 1) begin : s
            lm_sbfa fa (.a1(a1[i]), .a0(a0[i]), .b1(b1[i]), .b0(b0[i]),
                        .cin1(k1[i]), .cin0(k0[i]), .s1(s1[i]), .s0(s0[i]),
                        .cout1(k1[i+1]), .cout0(k0[i+1]));
        end
        for (i = 0; i < ND; i = i + 1) begin : d
            localparam b = NS + 2 * i;
            lm_dbfa fa (.a11(a1[b+1]), .a10(a0[b+1]), .a01(a1[b]), .a00(a0[b]),
                        .b11(b1[b+1]), .b10(b0[b+1]), .b01(b1[b]), .b00(b0[b]),
                        .cin1(k1[NS+i]), .cin0(k0[NS+i]),
                        .s11(s1[b+1]), .s10(s0[b+1]), .s01(s1[b]), .s00(s0[b]),
                        .cout1(k1[NS+i+1]), .cout0(k0[NS+i+1]));
        end
    endgenerate
    assign cout1 = k1[NS+ND], cout0 = k0[NS+ND];
endmodule

module lm_adder8 (
    input  wire [7:0] a1, a0, b1, b0,
    input  wire       cin1, cin0,
    output wire [7:0] s1, s0,
    output wire       cout1, cout0
);
    lm_adder_rca #(.NS(2), .ND(3)) rca (.a1(a1), .a0(a0), .b1(b1), .b0(b0), .cin1(cin1), .cin0(cin0),
                                        .s1(s1), .s0(s0), .cout1(cout1), .cout0(cout0));
endmodule

module lm_adder32 (
    input  wire [31:0] a1, a0, b1, b0,
    input  wire        cin1, cin0,
    output wire [31:0] s1, s0,
    output wire        cout1, cout0
);
    lm_adder_rca #(.NS(2), .ND(15)) rca (.a1(a1), .a0(a0), .b1(b1), .b0(b0), .cin1(cin1), .cin0(cin0),
                                         .s1(s1), .s0(s0), .cout1(cout1), .cout0(cout0));
endmodule
