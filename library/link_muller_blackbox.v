// link_muller cells as blackboxes for Yosys (it reads no UDPs);
// instantiate the cells by name, timing comes from the Liberty.
(* blackbox *)
module lm_c2_1 (Y, A, B);
	output Y;
	input A, B;
endmodule

(* blackbox *)
module lm_c2_2 (Y, A, B);
	output Y;
	input A, B;
endmodule

(* blackbox *)
module lm_c2m_1 (Y, A, M);
	output Y;
	input A, M;
endmodule

(* blackbox *)
module lm_c2p_1 (Y, A, P);
	output Y;
	input A, P;
endmodule

(* blackbox *)
module lm_c2r_1 (Y, A, B, RESET_B);
	output Y;
	input A, B, RESET_B;
endmodule

(* blackbox *)
module lm_c2r_2 (Y, A, B, RESET_B);
	output Y;
	input A, B, RESET_B;
endmodule

(* blackbox *)
module lm_c2s_1 (Y, A, B, SET_B);
	output Y;
	input A, B, SET_B;
endmodule

(* blackbox *)
module lm_c2s_2 (Y, A, B, SET_B);
	output Y;
	input A, B, SET_B;
endmodule

(* blackbox *)
module lm_c3_1 (Y, A, B, C);
	output Y;
	input A, B, C;
endmodule

(* blackbox *)
module lm_c3_2 (Y, A, B, C);
	output Y;
	input A, B, C;
endmodule

(* blackbox *)
module lm_c3m_1 (Y, A, B, M);
	output Y;
	input A, B, M;
endmodule

(* blackbox *)
module lm_c3p_1 (Y, A, B, P);
	output Y;
	input A, B, P;
endmodule
