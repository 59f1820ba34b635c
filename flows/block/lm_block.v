// lm_block: a 3-bit dual-rail, 4-phase (return-to-spacer) Muller pipeline of
// four weak-conditioned half-buffer stages, with every link-muller cell in it.
//
//   stage k, bit b, rail r:  s<k>_r[b] = C(s<k-1>_r[b], en<k>),  en<k> = !ack<k+1>
//   completion of stage k:   ack<k> = C over b of (s<k>_0[b] | s<k>_1[b])
//
// Stage 2 holds a token at reset (value 3'b101: its 1-rails of bits 0 and 2 and
// its 0-rail of bit 1 are set-type cells); every other rail resets to spacer.
// The output stage's latches are drive 2.  Four flags watch the output
// stage's completion through the asymmetric cells:
//   flag_p3 = C(done0, done1, +go)    flag_m3 = C(done0, done1, -keep)
//   flag_p2 = C(done2, +go)           flag_m2 = C(done2, -keep)
// Our cells are instantiated by name; the ORs and inverters are kit gates
// chosen by synthesis.
module lm_block (
    input  wire       rst_n,
    input  wire [2:0] in0, in1,      // rail 0 (false) and rail 1 (true) of each bit
    output wire       in_ack,
    output wire [2:0] out0, out1,
    input  wire       out_ack,
    input  wire       go, keep,
    output wire       flag_p2, flag_m2, flag_p3, flag_m3
);
    wire [2:0] s0_0, s0_1, s1_0, s1_1, s2_0, s2_1, s3_0, s3_1;
    wire [2:0] d0 = s0_0 | s0_1, d1 = s1_0 | s1_1, d2 = s2_0 | s2_1, d3 = s3_0 | s3_1;
    wire ack0, ack1, ack2, ack3, ack1_01;
    wire en0 = ~ack1, en1 = ~ack2, en2 = ~ack3, en3 = ~out_ack;

    // Stages 0, 1 and 3: every rail resets to spacer (plain instances, so that
    // the routed netlist's names stay simple for SDF annotation)
    lm_c2r_1 st0_0_0 (.Y(s0_0[0]), .A(in0[0]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st0_0_1 (.Y(s0_0[1]), .A(in0[1]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st0_0_2 (.Y(s0_0[2]), .A(in0[2]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st0_1_0 (.Y(s0_1[0]), .A(in1[0]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st0_1_1 (.Y(s0_1[1]), .A(in1[1]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st0_1_2 (.Y(s0_1[2]), .A(in1[2]), .B(en0), .RESET_B(rst_n));
    lm_c2r_1 st1_0_0 (.Y(s1_0[0]), .A(s0_0[0]), .B(en1), .RESET_B(rst_n));
    lm_c2r_1 st1_0_1 (.Y(s1_0[1]), .A(s0_0[1]), .B(en1), .RESET_B(rst_n));
    lm_c2r_1 st1_0_2 (.Y(s1_0[2]), .A(s0_0[2]), .B(en1), .RESET_B(rst_n));
    lm_c2r_1 st1_1_0 (.Y(s1_1[0]), .A(s0_1[0]), .B(en1), .RESET_B(rst_n));
    lm_c2r_1 st1_1_1 (.Y(s1_1[1]), .A(s0_1[1]), .B(en1), .RESET_B(rst_n));
    lm_c2r_1 st1_1_2 (.Y(s1_1[2]), .A(s0_1[2]), .B(en1), .RESET_B(rst_n));
    lm_c2r_2 st3_0_0 (.Y(s3_0[0]), .A(s2_0[0]), .B(en3), .RESET_B(rst_n));
    lm_c2r_2 st3_0_1 (.Y(s3_0[1]), .A(s2_0[1]), .B(en3), .RESET_B(rst_n));
    lm_c2r_2 st3_0_2 (.Y(s3_0[2]), .A(s2_0[2]), .B(en3), .RESET_B(rst_n));
    lm_c2r_2 st3_1_0 (.Y(s3_1[0]), .A(s2_1[0]), .B(en3), .RESET_B(rst_n));
    lm_c2r_2 st3_1_1 (.Y(s3_1[1]), .A(s2_1[1]), .B(en3), .RESET_B(rst_n));
    lm_c2r_2 st3_1_2 (.Y(s3_1[2]), .A(s2_1[2]), .B(en3), .RESET_B(rst_n));

    // Stage 2 starts full, holding 3'b101.
    lm_c2s_1 st2_1_0 (.Y(s2_1[0]), .A(s1_1[0]), .B(en2), .SET_B(rst_n));
    lm_c2r_1 st2_0_0 (.Y(s2_0[0]), .A(s1_0[0]), .B(en2), .RESET_B(rst_n));
    lm_c2s_2 st2_0_1 (.Y(s2_0[1]), .A(s1_0[1]), .B(en2), .SET_B(rst_n));
    lm_c2r_1 st2_1_1 (.Y(s2_1[1]), .A(s1_1[1]), .B(en2), .RESET_B(rst_n));
    lm_c2s_1 st2_1_2 (.Y(s2_1[2]), .A(s1_1[2]), .B(en2), .SET_B(rst_n));
    lm_c2r_1 st2_0_2 (.Y(s2_0[2]), .A(s1_0[2]), .B(en2), .RESET_B(rst_n));

    // Completion: a 3-input C-element, or its QDI decomposition into 2-input ones.
    lm_c3_1 cd0    (.Y(ack0),    .A(d0[0]),   .B(d0[1]), .C(d0[2]));
    lm_c2_1 cd1_01 (.Y(ack1_01), .A(d1[0]),   .B(d1[1]));
    lm_c2_2 cd1    (.Y(ack1),    .A(ack1_01), .B(d1[2]));
    lm_c3_2 cd2    (.Y(ack2),    .A(d2[0]),   .B(d2[1]), .C(d2[2]));
    lm_c3_1 cd3    (.Y(ack3),    .A(d3[0]),   .B(d3[1]), .C(d3[2]));
    assign in_ack = ack0;
    assign out0 = s3_0;
    assign out1 = s3_1;

    lm_c3p_1 fp3 (.Y(flag_p3), .A(d3[0]), .B(d3[1]), .P(go));
    lm_c3m_1 fm3 (.Y(flag_m3), .A(d3[0]), .B(d3[1]), .M(keep));
    lm_c2p_1 fp2 (.Y(flag_p2), .A(d3[2]), .P(go));
    lm_c2m_1 fm2 (.Y(flag_m2), .A(d3[2]), .M(keep));
endmodule
