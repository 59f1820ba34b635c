primitive lm_c2_1_udp (Y, A, B);
	output Y;
	reg Y;
	input A, B;

	table
	//	A B : Y : Y+
		0 0 : 0 : -;
		0 0 : 1 : 0;
		0 0 : x : 0;
		0 1 : 0 : -;
		0 1 : 1 : -;
		0 x : 0 : -;
		1 0 : 0 : -;
		1 0 : 1 : -;
		1 1 : 0 : 1;
		1 1 : 1 : -;
		1 1 : x : 1;
		1 x : 1 : -;
		x 0 : 0 : -;
		x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2_1
//   cell_description : 2-input symmetric Muller C-element, static 12T
//*****************************************************************

module lm_c2_1 (Y, A, B);

	output Y;
	input A, B;

	// Function: holds its state while the inputs disagree
	lm_c2_1_udp u0 (Y, A, B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine

