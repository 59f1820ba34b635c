// The kit-only twin of lm_c2_1: the behaviour a user without our library
// writes, which Yosys maps to a loop of kit gates (nand2, o21ai, nand2).
// Read instead of our cell's black box when building the adders kit-only.
module lm_c2_1 (input A, B, output Y);
    assign Y = A & B | Y & (A | B);
endmodule
