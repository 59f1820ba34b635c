// Vectorless power through C-elements: a and b (buffered) into lm_c2_1, its
// output with c into lm_c3_1, each C-element driving a kit inverter.
module power_chain (input a, b, c, output y2, y3);
  wire ab, bb, cb, x2, x3;
  sg13g2_buf_1 ba (.A(a), .X(ab));
  sg13g2_buf_1 bbuf (.A(b), .X(bb));
  sg13g2_buf_1 bc (.A(c), .X(cb));
  lm_c2_1 u2 (.A(ab), .B(bb), .Y(x2));
  sg13g2_inv_1 i2 (.A(x2), .Y(y2));
  lm_c3_1 u3 (.A(x2), .B(bb), .C(cb), .Y(x3));
  sg13g2_inv_1 i3 (.A(x3), .Y(y3));
endmodule
