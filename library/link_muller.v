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
//   cell_description : 2-input symmetric Muller C-element, static, drive 1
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


primitive lm_c2_2_udp (Y, A, B);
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
//   module name      : lm_c2_2
//   cell_description : 2-input symmetric Muller C-element, static, drive 2
//*****************************************************************

module lm_c2_2 (Y, A, B);

	output Y;
	input A, B;

	// Function: holds its state while the inputs disagree
	lm_c2_2_udp u0 (Y, A, B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2m_1_udp (Y, A, M);
	output Y;
	reg Y;
	input A, M;

	table
	//	A M : Y : Y+
		0 0 : 0 : -;
		0 0 : 1 : 0;
		0 0 : x : 0;
		0 1 : 0 : -;
		0 1 : 1 : -;
		0 x : 0 : -;
		1 0 : 0 : 1;
		1 0 : 1 : -;
		1 0 : x : 1;
		1 1 : 0 : 1;
		1 1 : 1 : -;
		1 1 : x : 1;
		1 x : 0 : 1;
		1 x : 1 : -;
		1 x : x : 1;
		x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2m_1
//   cell_description : asymmetric C-element, minus input M: Y rises when A=1, falls only when A=M=0, static
//*****************************************************************

module lm_c2m_1 (Y, A, M);

	output Y;
	input A, M;

	// Function: holds its state while the inputs disagree
	lm_c2m_1_udp u0 (Y, A, M);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(M => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2p_1_udp (Y, A, P);
	output Y;
	reg Y;
	input A, P;

	table
	//	A P : Y : Y+
		0 0 : 0 : -;
		0 0 : 1 : 0;
		0 0 : x : 0;
		0 1 : 0 : -;
		0 1 : 1 : 0;
		0 1 : x : 0;
		0 x : 0 : -;
		0 x : 1 : 0;
		0 x : x : 0;
		1 0 : 0 : -;
		1 0 : 1 : -;
		1 1 : 0 : 1;
		1 1 : 1 : -;
		1 1 : x : 1;
		1 x : 1 : -;
		x 0 : 0 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2p_1
//   cell_description : asymmetric C-element, plus input P: Y rises only when A=P=1, falls when A=0, static
//*****************************************************************

module lm_c2p_1 (Y, A, P);

	output Y;
	input A, P;

	// Function: holds its state while the inputs disagree
	lm_c2p_1_udp u0 (Y, A, P);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(P => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2r_1_udp (Y, A, B, RESET_B);
	output Y;
	reg Y;
	input A, B, RESET_B;

	table
	//	A B RESET_B : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : 0;
		0 0 1 : x : 0;
		0 0 x : 0 : -;
		0 0 x : 1 : 0;
		0 0 x : x : 0;
		0 1 0 : 0 : -;
		0 1 0 : 1 : 0;
		0 1 0 : x : 0;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 x 0 : 0 : -;
		0 x 0 : 1 : 0;
		0 x 0 : x : 0;
		0 x 1 : 0 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : 0;
		1 0 0 : x : 0;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 1 0 : 0 : -;
		1 1 0 : 1 : 0;
		1 1 0 : x : 0;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 x 0 : 0 : -;
		1 x 0 : 1 : 0;
		1 x 0 : x : 0;
		1 x 1 : 1 : -;
		x 0 0 : 0 : -;
		x 0 0 : 1 : 0;
		x 0 0 : x : 0;
		x 0 1 : 0 : -;
		x 0 x : 0 : -;
		x 1 0 : 0 : -;
		x 1 0 : 1 : 0;
		x 1 0 : x : 0;
		x 1 1 : 1 : -;
		x x 0 : 0 : -;
		x x 0 : 1 : 0;
		x x 0 : x : 0;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2r_1
//   cell_description : 2-input C-element with active-low reset (forces Y=0), static, drive 1
//*****************************************************************

module lm_c2r_1 (Y, A, B, RESET_B);

	output Y;
	input A, B, RESET_B;

	// Function: holds its state while the inputs disagree
	lm_c2r_1_udp u0 (Y, A, B, RESET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(RESET_B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2r_2_udp (Y, A, B, RESET_B);
	output Y;
	reg Y;
	input A, B, RESET_B;

	table
	//	A B RESET_B : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : 0;
		0 0 1 : x : 0;
		0 0 x : 0 : -;
		0 0 x : 1 : 0;
		0 0 x : x : 0;
		0 1 0 : 0 : -;
		0 1 0 : 1 : 0;
		0 1 0 : x : 0;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 x 0 : 0 : -;
		0 x 0 : 1 : 0;
		0 x 0 : x : 0;
		0 x 1 : 0 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : 0;
		1 0 0 : x : 0;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 1 0 : 0 : -;
		1 1 0 : 1 : 0;
		1 1 0 : x : 0;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 x 0 : 0 : -;
		1 x 0 : 1 : 0;
		1 x 0 : x : 0;
		1 x 1 : 1 : -;
		x 0 0 : 0 : -;
		x 0 0 : 1 : 0;
		x 0 0 : x : 0;
		x 0 1 : 0 : -;
		x 0 x : 0 : -;
		x 1 0 : 0 : -;
		x 1 0 : 1 : 0;
		x 1 0 : x : 0;
		x 1 1 : 1 : -;
		x x 0 : 0 : -;
		x x 0 : 1 : 0;
		x x 0 : x : 0;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2r_2
//   cell_description : 2-input C-element with active-low reset (forces Y=0), static, drive 2
//*****************************************************************

module lm_c2r_2 (Y, A, B, RESET_B);

	output Y;
	input A, B, RESET_B;

	// Function: holds its state while the inputs disagree
	lm_c2r_2_udp u0 (Y, A, B, RESET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(RESET_B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2s_1_udp (Y, A, B, SET_B);
	output Y;
	reg Y;
	input A, B, SET_B;

	table
	//	A B SET_B : Y : Y+
		0 0 0 : 0 : 1;
		0 0 0 : 1 : -;
		0 0 0 : x : 1;
		0 0 1 : 0 : -;
		0 0 1 : 1 : 0;
		0 0 1 : x : 0;
		0 1 0 : 0 : 1;
		0 1 0 : 1 : -;
		0 1 0 : x : 1;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : 1;
		0 x 0 : 1 : -;
		0 x 0 : x : 1;
		0 x 1 : 0 : -;
		1 0 0 : 0 : 1;
		1 0 0 : 1 : -;
		1 0 0 : x : 1;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : 1;
		1 1 0 : 1 : -;
		1 1 0 : x : 1;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 0 : 1;
		1 1 x : 1 : -;
		1 1 x : x : 1;
		1 x 0 : 0 : 1;
		1 x 0 : 1 : -;
		1 x 0 : x : 1;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : 1;
		x 0 0 : 1 : -;
		x 0 0 : x : 1;
		x 0 1 : 0 : -;
		x 1 0 : 0 : 1;
		x 1 0 : 1 : -;
		x 1 0 : x : 1;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : 1;
		x x 0 : 1 : -;
		x x 0 : x : 1;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2s_1
//   cell_description : 2-input C-element with active-low set (forces Y=1), static, drive 1
//*****************************************************************

module lm_c2s_1 (Y, A, B, SET_B);

	output Y;
	input A, B, SET_B;

	// Function: holds its state while the inputs disagree
	lm_c2s_1_udp u0 (Y, A, B, SET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(SET_B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2s_2_udp (Y, A, B, SET_B);
	output Y;
	reg Y;
	input A, B, SET_B;

	table
	//	A B SET_B : Y : Y+
		0 0 0 : 0 : 1;
		0 0 0 : 1 : -;
		0 0 0 : x : 1;
		0 0 1 : 0 : -;
		0 0 1 : 1 : 0;
		0 0 1 : x : 0;
		0 1 0 : 0 : 1;
		0 1 0 : 1 : -;
		0 1 0 : x : 1;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : 1;
		0 x 0 : 1 : -;
		0 x 0 : x : 1;
		0 x 1 : 0 : -;
		1 0 0 : 0 : 1;
		1 0 0 : 1 : -;
		1 0 0 : x : 1;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : 1;
		1 1 0 : 1 : -;
		1 1 0 : x : 1;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 0 : 1;
		1 1 x : 1 : -;
		1 1 x : x : 1;
		1 x 0 : 0 : 1;
		1 x 0 : 1 : -;
		1 x 0 : x : 1;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : 1;
		x 0 0 : 1 : -;
		x 0 0 : x : 1;
		x 0 1 : 0 : -;
		x 1 0 : 0 : 1;
		x 1 0 : 1 : -;
		x 1 0 : x : 1;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : 1;
		x x 0 : 1 : -;
		x x 0 : x : 1;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2s_2
//   cell_description : 2-input C-element with active-low set (forces Y=1), static, drive 2
//*****************************************************************

module lm_c2s_2 (Y, A, B, SET_B);

	output Y;
	input A, B, SET_B;

	// Function: holds its state while the inputs disagree
	lm_c2s_2_udp u0 (Y, A, B, SET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(SET_B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3_1_udp (Y, A, B, C);
	output Y;
	reg Y;
	input A, B, C;

	table
	//	A B C : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : -;
		0 0 x : 0 : -;
		0 1 0 : 0 : -;
		0 1 0 : 1 : -;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : 0 : -;
		0 x 1 : 1 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : -;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : -;
		1 1 0 : 1 : -;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 1 : -;
		1 x 0 : 0 : -;
		1 x 0 : 1 : -;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : 0 : -;
		x 0 1 : 1 : -;
		x 0 x : 0 : -;
		x 1 0 : 0 : -;
		x 1 0 : 1 : -;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : -;
		x x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c3_1
//   cell_description : 3-input symmetric Muller C-element, static, output of 2 fingers
//*****************************************************************

module lm_c3_1 (Y, A, B, C);

	output Y;
	input A, B, C;

	// Function: holds its state while the inputs disagree
	lm_c3_1_udp u0 (Y, A, B, C);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(C => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3_2_udp (Y, A, B, C);
	output Y;
	reg Y;
	input A, B, C;

	table
	//	A B C : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : -;
		0 0 x : 0 : -;
		0 1 0 : 0 : -;
		0 1 0 : 1 : -;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : 0 : -;
		0 x 1 : 1 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : -;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : -;
		1 1 0 : 1 : -;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 1 : -;
		1 x 0 : 0 : -;
		1 x 0 : 1 : -;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : 0 : -;
		x 0 1 : 1 : -;
		x 0 x : 0 : -;
		x 1 0 : 0 : -;
		x 1 0 : 1 : -;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : -;
		x x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c3_2
//   cell_description : 3-input symmetric Muller C-element, static, output of 4 fingers
//*****************************************************************

module lm_c3_2 (Y, A, B, C);

	output Y;
	input A, B, C;

	// Function: holds its state while the inputs disagree
	lm_c3_2_udp u0 (Y, A, B, C);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(C => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3m_1_udp (Y, A, B, M);
	output Y;
	reg Y;
	input A, B, M;

	table
	//	A B M : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : -;
		0 0 x : 0 : -;
		0 1 0 : 0 : -;
		0 1 0 : 1 : -;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : 0 : -;
		0 x 1 : 1 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : -;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : 1;
		1 1 0 : 1 : -;
		1 1 0 : x : 1;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 0 : 1;
		1 1 x : 1 : -;
		1 1 x : x : 1;
		1 x 0 : 1 : -;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : 0 : -;
		x 0 1 : 1 : -;
		x 0 x : 0 : -;
		x 1 0 : 1 : -;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c3m_1
//   cell_description : asymmetric 3-input C-element, minus input M: Y rises when A=B=1, falls only when A=B=M=0, static, output of 2 fingers
//*****************************************************************

module lm_c3m_1 (Y, A, B, M);

	output Y;
	input A, B, M;

	// Function: holds its state while the inputs disagree
	lm_c3m_1_udp u0 (Y, A, B, M);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(M => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3p_1_udp (Y, A, B, P);
	output Y;
	reg Y;
	input A, B, P;

	table
	//	A B P : Y : Y+
		0 0 0 : 0 : -;
		0 0 0 : 1 : 0;
		0 0 0 : x : 0;
		0 0 1 : 0 : -;
		0 0 1 : 1 : 0;
		0 0 1 : x : 0;
		0 0 x : 0 : -;
		0 0 x : 1 : 0;
		0 0 x : x : 0;
		0 1 0 : 0 : -;
		0 1 0 : 1 : -;
		0 1 1 : 0 : -;
		0 1 1 : 1 : -;
		0 1 x : 0 : -;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : 0 : -;
		0 x x : 0 : -;
		1 0 0 : 0 : -;
		1 0 0 : 1 : -;
		1 0 1 : 0 : -;
		1 0 1 : 1 : -;
		1 0 x : 0 : -;
		1 0 x : 1 : -;
		1 1 0 : 0 : -;
		1 1 0 : 1 : -;
		1 1 1 : 0 : 1;
		1 1 1 : 1 : -;
		1 1 1 : x : 1;
		1 1 x : 1 : -;
		1 x 0 : 0 : -;
		1 x 0 : 1 : -;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : 0 : -;
		x 0 x : 0 : -;
		x 1 0 : 0 : -;
		x 1 0 : 1 : -;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : -;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c3p_1
//   cell_description : asymmetric 3-input C-element, plus input P: Y rises only when A=B=P=1, falls when A=B=0, static, output of 2 fingers
//*****************************************************************

module lm_c3p_1 (Y, A, B, P);

	output Y;
	input A, B, P;

	// Function: holds its state while the inputs disagree
	lm_c3p_1_udp u0 (Y, A, B, P);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(P => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine

