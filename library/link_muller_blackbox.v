// link_muller cells as blackboxes for Yosys (it reads no UDPs);
// instantiate the cells by name, timing comes from the Liberty.
(* blackbox *)
module lm_c2_1 (Y, A, B);
	output Y;
	input A, B;
endmodule
