// The README's reset recipes on a design that is not the block: two lm_c2r_1
// (one inside a submodule, which only a -hierarchical search finds) and one
// lm_c2s_1, their resets from rst_n through 0, 1 and 2 kit buffers, so that
// no two slacks are alike.
module reset_half (input a, b, r, output y);
  lm_c2r_1 r2 (.A(a), .B(b), .RESET_B(r), .Y(y));
endmodule

module reset_trio (input rst_n, a, b, output y1, y2, y3);
  wire n1, n2;
  sg13g2_buf_1 b1 (.A(rst_n), .X(n1));
  sg13g2_buf_1 b2 (.A(n1), .X(n2));
  lm_c2r_1 r1 (.A(a), .B(b), .RESET_B(rst_n), .Y(y1));
  reset_half sub (.a(a), .b(b), .r(n1), .y(y2));
  lm_c2s_1 s1 (.A(a), .B(b), .SET_B(n2), .Y(y3));
endmodule
