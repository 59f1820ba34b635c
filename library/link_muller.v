primitive lm_c2_1_udp (Y, notifier, A, B);
	output Y;
	reg Y;
	input notifier, A, B;

	table
	//	notifier A B : Y : Y+
		? 0 0 : ? : 0;
		? 1 1 : ? : 1;
		? r 0 : 0 : -;
		? r 0 : 1 : -;
		? r x : 1 : -;
		? f 1 : 0 : -;
		? f 1 : 1 : -;
		? f x : 0 : -;
		? (0x) 0 : 0 : -;
		? (0x) 1 : 1 : -;
		? (x0) 1 : 0 : -;
		? (x0) 1 : 1 : -;
		? (x0) x : 0 : -;
		? (1x) 0 : 0 : -;
		? (1x) 1 : 1 : -;
		? (x1) 0 : 0 : -;
		? (x1) 0 : 1 : -;
		? (x1) x : 1 : -;
		? 0 r : 0 : -;
		? 0 r : 1 : -;
		? x r : 1 : -;
		? 1 f : 0 : -;
		? 1 f : 1 : -;
		? x f : 0 : -;
		? 0 (0x) : 0 : -;
		? 1 (0x) : 1 : -;
		? 1 (x0) : 0 : -;
		? 1 (x0) : 1 : -;
		? x (x0) : 0 : -;
		? 0 (1x) : 0 : -;
		? 1 (1x) : 1 : -;
		? 0 (x1) : 0 : -;
		? 0 (x1) : 1 : -;
		? x (x1) : 1 : -;
		* ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2_1_udp u0 (Y, notifier, A, B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2_2_udp (Y, notifier, A, B);
	output Y;
	reg Y;
	input notifier, A, B;

	table
	//	notifier A B : Y : Y+
		? 0 0 : ? : 0;
		? 1 1 : ? : 1;
		? r 0 : 0 : -;
		? r 0 : 1 : -;
		? r x : 1 : -;
		? f 1 : 0 : -;
		? f 1 : 1 : -;
		? f x : 0 : -;
		? (0x) 0 : 0 : -;
		? (0x) 1 : 1 : -;
		? (x0) 1 : 0 : -;
		? (x0) 1 : 1 : -;
		? (x0) x : 0 : -;
		? (1x) 0 : 0 : -;
		? (1x) 1 : 1 : -;
		? (x1) 0 : 0 : -;
		? (x1) 0 : 1 : -;
		? (x1) x : 1 : -;
		? 0 r : 0 : -;
		? 0 r : 1 : -;
		? x r : 1 : -;
		? 1 f : 0 : -;
		? 1 f : 1 : -;
		? x f : 0 : -;
		? 0 (0x) : 0 : -;
		? 1 (0x) : 1 : -;
		? 1 (x0) : 0 : -;
		? 1 (x0) : 1 : -;
		? x (x0) : 0 : -;
		? 0 (1x) : 0 : -;
		? 1 (1x) : 1 : -;
		? 0 (x1) : 0 : -;
		? 0 (x1) : 1 : -;
		? x (x1) : 1 : -;
		* ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2_2_udp u0 (Y, notifier, A, B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2m_1_udp (Y, notifier, A, M);
	output Y;
	reg Y;
	input notifier, A, M;

	table
	//	notifier A M : Y : Y+
		? 0 0 : ? : 0;
		? 1 0 : ? : 1;
		? 1 1 : ? : 1;
		? 1 x : ? : 1;
		? f 1 : 0 : -;
		? f 1 : 1 : -;
		? f x : 0 : -;
		? (0x) 1 : 1 : -;
		? (x0) 1 : 0 : -;
		? (x0) 1 : 1 : -;
		? (x0) x : 0 : -;
		? (1x) 1 : 1 : -;
		? 0 r : 0 : -;
		? 0 r : 1 : -;
		? x r : 1 : -;
		? 0 (0x) : 0 : -;
		? 0 (1x) : 0 : -;
		? 0 (x1) : 0 : -;
		? 0 (x1) : 1 : -;
		? x (x1) : 1 : -;
		* ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2m_1_udp u0 (Y, notifier, A, M);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(M => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2p_1_udp (Y, notifier, A, P);
	output Y;
	reg Y;
	input notifier, A, P;

	table
	//	notifier A P : Y : Y+
		? 0 0 : ? : 0;
		? 0 1 : ? : 0;
		? 0 x : ? : 0;
		? 1 1 : ? : 1;
		? r 0 : 0 : -;
		? r 0 : 1 : -;
		? r x : 1 : -;
		? (0x) 0 : 0 : -;
		? (1x) 0 : 0 : -;
		? (x1) 0 : 0 : -;
		? (x1) 0 : 1 : -;
		? (x1) x : 1 : -;
		? 1 f : 0 : -;
		? 1 f : 1 : -;
		? x f : 0 : -;
		? 1 (0x) : 1 : -;
		? 1 (x0) : 0 : -;
		? 1 (x0) : 1 : -;
		? x (x0) : 0 : -;
		? 1 (1x) : 1 : -;
		* ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2p_1_udp u0 (Y, notifier, A, P);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(P => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c2r_1_udp (Y, notifier, A, B, RESET_B);
	output Y;
	reg Y;
	input notifier, A, B, RESET_B;

	table
	//	notifier A B RESET_B : Y : Y+
		? 0 0 0 : ? : 0;
		? 0 0 1 : ? : 0;
		? 0 0 x : ? : 0;
		? 0 1 0 : ? : 0;
		? 0 x 0 : ? : 0;
		? 1 0 0 : ? : 0;
		? 1 1 0 : ? : 0;
		? 1 1 1 : ? : 1;
		? 1 x 0 : ? : 0;
		? x 0 0 : ? : 0;
		? x 1 0 : ? : 0;
		? x x 0 : ? : 0;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r x 1 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f x 1 : 0 : -;
		? f x x : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 1 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 1 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) x 1 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? x r 1 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? x f 1 : 0 : -;
		? x f x : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 1 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? x (x1) 1 : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 1 r : 1 : -;
		? 0 1 (0x) : 0 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? x 0 (0x) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? x 0 (1x) : 0 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 1 (x1) : 1 : -;
		* ? ? ? : ? : x;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2r_1
//   cell_description : 2-input C-element with active-low reset (forces Y=0), static, output of 2 fingers
//*****************************************************************

module lm_c2r_1 (Y, A, B, RESET_B);

	output Y;
	input A, B, RESET_B;
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2r_1_udp u0 (Y, notifier, A, B, RESET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(negedge RESET_B => (Y : 1'b0)) = (0.0, 0.0);
		if (A == 1'b1 && B == 1'b1) (RESET_B => Y) = (0.0, 0.0);
		$recrem (posedge RESET_B, negedge A, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, negedge B, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine


primitive lm_c2r_2_udp (Y, notifier, A, B, RESET_B);
	output Y;
	reg Y;
	input notifier, A, B, RESET_B;

	table
	//	notifier A B RESET_B : Y : Y+
		? 0 0 0 : ? : 0;
		? 0 0 1 : ? : 0;
		? 0 0 x : ? : 0;
		? 0 1 0 : ? : 0;
		? 0 x 0 : ? : 0;
		? 1 0 0 : ? : 0;
		? 1 1 0 : ? : 0;
		? 1 1 1 : ? : 1;
		? 1 x 0 : ? : 0;
		? x 0 0 : ? : 0;
		? x 1 0 : ? : 0;
		? x x 0 : ? : 0;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r x 1 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f x 1 : 0 : -;
		? f x x : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 1 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 1 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) x 1 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? x r 1 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? x f 1 : 0 : -;
		? x f x : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 1 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? x (x1) 1 : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 1 r : 1 : -;
		? 0 1 (0x) : 0 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? x 0 (0x) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? x 0 (1x) : 0 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 1 (x1) : 1 : -;
		* ? ? ? : ? : x;
	endtable
endprimitive

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : link_muller (IHP SG13G2)
//   module name      : lm_c2r_2
//   cell_description : 2-input C-element with active-low reset (forces Y=0), static, output of 3 fingers
//*****************************************************************

module lm_c2r_2 (Y, A, B, RESET_B);

	output Y;
	input A, B, RESET_B;
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2r_2_udp u0 (Y, notifier, A, B, RESET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(negedge RESET_B => (Y : 1'b0)) = (0.0, 0.0);
		if (A == 1'b1 && B == 1'b1) (RESET_B => Y) = (0.0, 0.0);
		$recrem (posedge RESET_B, negedge A, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, negedge B, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine


primitive lm_c2s_1_udp (Y, notifier, A, B, SET_B);
	output Y;
	reg Y;
	input notifier, A, B, SET_B;

	table
	//	notifier A B SET_B : Y : Y+
		? 0 0 0 : ? : 1;
		? 0 0 1 : ? : 0;
		? 0 1 0 : ? : 1;
		? 0 x 0 : ? : 1;
		? 1 0 0 : ? : 1;
		? 1 1 0 : ? : 1;
		? 1 1 1 : ? : 1;
		? 1 1 x : ? : 1;
		? 1 x 0 : ? : 1;
		? x 0 0 : ? : 1;
		? x 1 0 : ? : 1;
		? x x 0 : ? : 1;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 1 : -;
		? f x 1 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 1 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 1 : -;
		? x f 1 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 1 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 1 r : 1 : -;
		? 0 1 (0x) : 1 : -;
		? 1 0 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (1x) : 1 : -;
		? 1 0 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 1 (1x) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 1 (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2s_1_udp u0 (Y, notifier, A, B, SET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(negedge SET_B => (Y : 1'b1)) = (0.0, 0.0);
		if (A == 1'b0 && B == 1'b0) (SET_B => Y) = (0.0, 0.0);
		$recrem (posedge SET_B, posedge A, 0.0, 0.0, notifier);
		$recrem (posedge SET_B, posedge B, 0.0, 0.0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine


primitive lm_c2s_2_udp (Y, notifier, A, B, SET_B);
	output Y;
	reg Y;
	input notifier, A, B, SET_B;

	table
	//	notifier A B SET_B : Y : Y+
		? 0 0 0 : ? : 1;
		? 0 0 1 : ? : 0;
		? 0 1 0 : ? : 1;
		? 0 x 0 : ? : 1;
		? 1 0 0 : ? : 1;
		? 1 1 0 : ? : 1;
		? 1 1 1 : ? : 1;
		? 1 1 x : ? : 1;
		? 1 x 0 : ? : 1;
		? x 0 0 : ? : 1;
		? x 1 0 : ? : 1;
		? x x 0 : ? : 1;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 1 : -;
		? f x 1 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 1 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 1 : -;
		? x f 1 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 1 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 1 r : 1 : -;
		? 0 1 (0x) : 1 : -;
		? 1 0 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (1x) : 1 : -;
		? 1 0 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 1 (1x) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 1 (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c2s_2_udp u0 (Y, notifier, A, B, SET_B);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(negedge SET_B => (Y : 1'b1)) = (0.0, 0.0);
		if (A == 1'b0 && B == 1'b0) (SET_B => Y) = (0.0, 0.0);
		$recrem (posedge SET_B, posedge A, 0.0, 0.0, notifier);
		$recrem (posedge SET_B, posedge B, 0.0, 0.0, notifier);
		$width (negedge SET_B, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine


primitive lm_c3_1_udp (Y, notifier, A, B, C);
	output Y;
	reg Y;
	input notifier, A, B, C;

	table
	//	notifier A B C : Y : Y+
		? 0 0 0 : ? : 0;
		? 1 1 1 : ? : 1;
		? r 0 0 : 0 : -;
		? r 0 0 : 1 : -;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r 0 x : 1 : -;
		? r 1 0 : 0 : -;
		? r 1 0 : 1 : -;
		? r 1 x : 1 : -;
		? r x 0 : 0 : -;
		? r x 0 : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 0 1 : 0 : -;
		? f 0 1 : 1 : -;
		? f 0 x : 0 : -;
		? f 1 0 : 0 : -;
		? f 1 0 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f 1 x : 1 : -;
		? f x 0 : 0 : -;
		? f x 1 : 0 : -;
		? f x 1 : 1 : -;
		? f x x : 0 : -;
		? (0x) 0 0 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 1 : 1 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 0 : 0 : -;
		? (0x) 1 0 : 1 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (0x) x 0 : 0 : -;
		? (0x) x 1 : 1 : -;
		? (x0) 0 1 : 0 : -;
		? (x0) 0 1 : 1 : -;
		? (x0) 0 x : 0 : -;
		? (x0) 1 0 : 0 : -;
		? (x0) 1 0 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 0 : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x 1 : 1 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 0 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 1 : 1 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 0 : 0 : -;
		? (1x) 1 0 : 1 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (1x) x 0 : 0 : -;
		? (1x) x 1 : 1 : -;
		? (x1) 0 0 : 0 : -;
		? (x1) 0 0 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) 0 x : 1 : -;
		? (x1) 1 0 : 0 : -;
		? (x1) 1 0 : 1 : -;
		? (x1) 1 x : 1 : -;
		? (x1) x 0 : 0 : -;
		? (x1) x 0 : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 0 : 0 : -;
		? 0 r 0 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? 0 r x : 1 : -;
		? 1 r 0 : 0 : -;
		? 1 r 0 : 1 : -;
		? 1 r x : 1 : -;
		? x r 0 : 0 : -;
		? x r 0 : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 0 f 1 : 0 : -;
		? 0 f 1 : 1 : -;
		? 0 f x : 0 : -;
		? 1 f 0 : 0 : -;
		? 1 f 0 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? 1 f x : 1 : -;
		? x f 0 : 0 : -;
		? x f 1 : 0 : -;
		? x f 1 : 1 : -;
		? x f x : 0 : -;
		? 0 (0x) 0 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) 1 : 1 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 0 : 0 : -;
		? 1 (0x) 0 : 1 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? x (0x) 0 : 0 : -;
		? x (0x) 1 : 1 : -;
		? 0 (x0) 1 : 0 : -;
		? 0 (x0) 1 : 1 : -;
		? 0 (x0) x : 0 : -;
		? 1 (x0) 0 : 0 : -;
		? 1 (x0) 0 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 0 : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) 1 : 1 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 0 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) 1 : 1 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 0 : 0 : -;
		? 1 (1x) 0 : 1 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? x (1x) 0 : 0 : -;
		? x (1x) 1 : 1 : -;
		? 0 (x1) 0 : 0 : -;
		? 0 (x1) 0 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? 0 (x1) x : 1 : -;
		? 1 (x1) 0 : 0 : -;
		? 1 (x1) 0 : 1 : -;
		? 1 (x1) x : 1 : -;
		? x (x1) 0 : 0 : -;
		? x (x1) 0 : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 0 r : 0 : -;
		? 0 0 r : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 0 x r : 1 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 0 r : 1 : -;
		? x 1 r : 1 : -;
		? x x r : 1 : -;
		? 0 1 f : 0 : -;
		? 0 1 f : 1 : -;
		? 0 x f : 0 : -;
		? 1 0 f : 0 : -;
		? 1 0 f : 1 : -;
		? 1 1 f : 0 : -;
		? 1 1 f : 1 : -;
		? 1 x f : 0 : -;
		? 1 x f : 1 : -;
		? x 0 f : 0 : -;
		? x 1 f : 0 : -;
		? x 1 f : 1 : -;
		? x x f : 0 : -;
		? 0 0 (0x) : 0 : -;
		? 0 1 (0x) : 0 : -;
		? 0 1 (0x) : 1 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? 1 0 (0x) : 1 : -;
		? 1 1 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 0 (0x) : 0 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (x0) : 0 : -;
		? 0 1 (x0) : 1 : -;
		? 0 x (x0) : 0 : -;
		? 1 0 (x0) : 0 : -;
		? 1 0 (x0) : 1 : -;
		? 1 1 (x0) : 0 : -;
		? 1 1 (x0) : 1 : -;
		? 1 x (x0) : 0 : -;
		? 1 x (x0) : 1 : -;
		? x 0 (x0) : 0 : -;
		? x 1 (x0) : 0 : -;
		? x 1 (x0) : 1 : -;
		? x x (x0) : 0 : -;
		? 0 0 (1x) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 1 (1x) : 1 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? 1 0 (1x) : 1 : -;
		? 1 1 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 0 (1x) : 0 : -;
		? x 1 (1x) : 1 : -;
		? 0 0 (x1) : 0 : -;
		? 0 0 (x1) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 0 x (x1) : 1 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 0 (x1) : 1 : -;
		? x 1 (x1) : 1 : -;
		? x x (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c3_1_udp u0 (Y, notifier, A, B, C);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(C => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3_2_udp (Y, notifier, A, B, C);
	output Y;
	reg Y;
	input notifier, A, B, C;

	table
	//	notifier A B C : Y : Y+
		? 0 0 0 : ? : 0;
		? 1 1 1 : ? : 1;
		? r 0 0 : 0 : -;
		? r 0 0 : 1 : -;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r 0 x : 1 : -;
		? r 1 0 : 0 : -;
		? r 1 0 : 1 : -;
		? r 1 x : 1 : -;
		? r x 0 : 0 : -;
		? r x 0 : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 0 1 : 0 : -;
		? f 0 1 : 1 : -;
		? f 0 x : 0 : -;
		? f 1 0 : 0 : -;
		? f 1 0 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f 1 x : 1 : -;
		? f x 0 : 0 : -;
		? f x 1 : 0 : -;
		? f x 1 : 1 : -;
		? f x x : 0 : -;
		? (0x) 0 0 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 1 : 1 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 0 : 0 : -;
		? (0x) 1 0 : 1 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (0x) x 0 : 0 : -;
		? (0x) x 1 : 1 : -;
		? (x0) 0 1 : 0 : -;
		? (x0) 0 1 : 1 : -;
		? (x0) 0 x : 0 : -;
		? (x0) 1 0 : 0 : -;
		? (x0) 1 0 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 0 : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x 1 : 1 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 0 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 1 : 1 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 0 : 0 : -;
		? (1x) 1 0 : 1 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (1x) x 0 : 0 : -;
		? (1x) x 1 : 1 : -;
		? (x1) 0 0 : 0 : -;
		? (x1) 0 0 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) 0 x : 1 : -;
		? (x1) 1 0 : 0 : -;
		? (x1) 1 0 : 1 : -;
		? (x1) 1 x : 1 : -;
		? (x1) x 0 : 0 : -;
		? (x1) x 0 : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 0 : 0 : -;
		? 0 r 0 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? 0 r x : 1 : -;
		? 1 r 0 : 0 : -;
		? 1 r 0 : 1 : -;
		? 1 r x : 1 : -;
		? x r 0 : 0 : -;
		? x r 0 : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 0 f 1 : 0 : -;
		? 0 f 1 : 1 : -;
		? 0 f x : 0 : -;
		? 1 f 0 : 0 : -;
		? 1 f 0 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? 1 f x : 1 : -;
		? x f 0 : 0 : -;
		? x f 1 : 0 : -;
		? x f 1 : 1 : -;
		? x f x : 0 : -;
		? 0 (0x) 0 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) 1 : 1 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 0 : 0 : -;
		? 1 (0x) 0 : 1 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? x (0x) 0 : 0 : -;
		? x (0x) 1 : 1 : -;
		? 0 (x0) 1 : 0 : -;
		? 0 (x0) 1 : 1 : -;
		? 0 (x0) x : 0 : -;
		? 1 (x0) 0 : 0 : -;
		? 1 (x0) 0 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 0 : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) 1 : 1 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 0 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) 1 : 1 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 0 : 0 : -;
		? 1 (1x) 0 : 1 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? x (1x) 0 : 0 : -;
		? x (1x) 1 : 1 : -;
		? 0 (x1) 0 : 0 : -;
		? 0 (x1) 0 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? 0 (x1) x : 1 : -;
		? 1 (x1) 0 : 0 : -;
		? 1 (x1) 0 : 1 : -;
		? 1 (x1) x : 1 : -;
		? x (x1) 0 : 0 : -;
		? x (x1) 0 : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 0 r : 0 : -;
		? 0 0 r : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 0 x r : 1 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 0 r : 1 : -;
		? x 1 r : 1 : -;
		? x x r : 1 : -;
		? 0 1 f : 0 : -;
		? 0 1 f : 1 : -;
		? 0 x f : 0 : -;
		? 1 0 f : 0 : -;
		? 1 0 f : 1 : -;
		? 1 1 f : 0 : -;
		? 1 1 f : 1 : -;
		? 1 x f : 0 : -;
		? 1 x f : 1 : -;
		? x 0 f : 0 : -;
		? x 1 f : 0 : -;
		? x 1 f : 1 : -;
		? x x f : 0 : -;
		? 0 0 (0x) : 0 : -;
		? 0 1 (0x) : 0 : -;
		? 0 1 (0x) : 1 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? 1 0 (0x) : 1 : -;
		? 1 1 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 0 (0x) : 0 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (x0) : 0 : -;
		? 0 1 (x0) : 1 : -;
		? 0 x (x0) : 0 : -;
		? 1 0 (x0) : 0 : -;
		? 1 0 (x0) : 1 : -;
		? 1 1 (x0) : 0 : -;
		? 1 1 (x0) : 1 : -;
		? 1 x (x0) : 0 : -;
		? 1 x (x0) : 1 : -;
		? x 0 (x0) : 0 : -;
		? x 1 (x0) : 0 : -;
		? x 1 (x0) : 1 : -;
		? x x (x0) : 0 : -;
		? 0 0 (1x) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 1 (1x) : 1 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? 1 0 (1x) : 1 : -;
		? 1 1 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 0 (1x) : 0 : -;
		? x 1 (1x) : 1 : -;
		? 0 0 (x1) : 0 : -;
		? 0 0 (x1) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 0 x (x1) : 1 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 0 (x1) : 1 : -;
		? x 1 (x1) : 1 : -;
		? x x (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c3_2_udp u0 (Y, notifier, A, B, C);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(C => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3m_1_udp (Y, notifier, A, B, M);
	output Y;
	reg Y;
	input notifier, A, B, M;

	table
	//	notifier A B M : Y : Y+
		? 0 0 0 : ? : 0;
		? 1 1 0 : ? : 1;
		? 1 1 1 : ? : 1;
		? 1 1 x : ? : 1;
		? r 0 0 : 0 : -;
		? r 0 0 : 1 : -;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r 0 x : 1 : -;
		? r x 0 : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 0 1 : 0 : -;
		? f 0 1 : 1 : -;
		? f 0 x : 0 : -;
		? f 1 0 : 0 : -;
		? f 1 0 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f 1 x : 1 : -;
		? f x 0 : 0 : -;
		? f x 1 : 0 : -;
		? f x 1 : 1 : -;
		? f x x : 0 : -;
		? (0x) 0 0 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 1 : 1 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 0 : 1 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (0x) x 1 : 1 : -;
		? (x0) 0 1 : 0 : -;
		? (x0) 0 1 : 1 : -;
		? (x0) 0 x : 0 : -;
		? (x0) 1 0 : 0 : -;
		? (x0) 1 0 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 0 : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x 1 : 1 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 0 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 1 : 1 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 0 : 1 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (1x) x 1 : 1 : -;
		? (x1) 0 0 : 0 : -;
		? (x1) 0 0 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) 0 x : 1 : -;
		? (x1) x 0 : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 0 : 0 : -;
		? 0 r 0 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? 0 r x : 1 : -;
		? x r 0 : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 0 f 1 : 0 : -;
		? 0 f 1 : 1 : -;
		? 0 f x : 0 : -;
		? 1 f 0 : 0 : -;
		? 1 f 0 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? 1 f x : 1 : -;
		? x f 0 : 0 : -;
		? x f 1 : 0 : -;
		? x f 1 : 1 : -;
		? x f x : 0 : -;
		? 0 (0x) 0 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) 1 : 1 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 0 : 1 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? x (0x) 1 : 1 : -;
		? 0 (x0) 1 : 0 : -;
		? 0 (x0) 1 : 1 : -;
		? 0 (x0) x : 0 : -;
		? 1 (x0) 0 : 0 : -;
		? 1 (x0) 0 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 0 : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) 1 : 1 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 0 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) 1 : 1 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 0 : 1 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? x (1x) 1 : 1 : -;
		? 0 (x1) 0 : 0 : -;
		? 0 (x1) 0 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? 0 (x1) x : 1 : -;
		? x (x1) 0 : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 0 r : 0 : -;
		? 0 0 r : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 0 x r : 1 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 0 r : 1 : -;
		? x 1 r : 1 : -;
		? x x r : 1 : -;
		? 0 1 f : 0 : -;
		? 0 1 f : 1 : -;
		? 0 x f : 0 : -;
		? 1 0 f : 0 : -;
		? 1 0 f : 1 : -;
		? 1 x f : 1 : -;
		? x 0 f : 0 : -;
		? x 1 f : 1 : -;
		? 0 0 (0x) : 0 : -;
		? 0 1 (0x) : 0 : -;
		? 0 1 (0x) : 1 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? 1 0 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 0 (0x) : 0 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (x0) : 0 : -;
		? 0 1 (x0) : 1 : -;
		? 0 x (x0) : 0 : -;
		? 1 0 (x0) : 0 : -;
		? 1 0 (x0) : 1 : -;
		? 1 x (x0) : 1 : -;
		? x 0 (x0) : 0 : -;
		? x 1 (x0) : 1 : -;
		? 0 0 (1x) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 1 (1x) : 1 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? 1 0 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 0 (1x) : 0 : -;
		? x 1 (1x) : 1 : -;
		? 0 0 (x1) : 0 : -;
		? 0 0 (x1) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 0 x (x1) : 1 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 0 (x1) : 1 : -;
		? x 1 (x1) : 1 : -;
		? x x (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c3m_1_udp u0 (Y, notifier, A, B, M);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(M => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine


primitive lm_c3p_1_udp (Y, notifier, A, B, P);
	output Y;
	reg Y;
	input notifier, A, B, P;

	table
	//	notifier A B P : Y : Y+
		? 0 0 0 : ? : 0;
		? 0 0 1 : ? : 0;
		? 0 0 x : ? : 0;
		? 1 1 1 : ? : 1;
		? r 0 0 : 0 : -;
		? r 0 0 : 1 : -;
		? r 0 1 : 0 : -;
		? r 0 1 : 1 : -;
		? r 0 x : 0 : -;
		? r 0 x : 1 : -;
		? r 1 0 : 0 : -;
		? r 1 0 : 1 : -;
		? r 1 x : 1 : -;
		? r x 0 : 0 : -;
		? r x 0 : 1 : -;
		? r x 1 : 1 : -;
		? r x x : 1 : -;
		? f 1 0 : 0 : -;
		? f 1 0 : 1 : -;
		? f 1 1 : 0 : -;
		? f 1 1 : 1 : -;
		? f 1 x : 0 : -;
		? f 1 x : 1 : -;
		? f x 0 : 0 : -;
		? f x 1 : 0 : -;
		? f x x : 0 : -;
		? (0x) 0 0 : 0 : -;
		? (0x) 0 1 : 0 : -;
		? (0x) 0 x : 0 : -;
		? (0x) 1 0 : 0 : -;
		? (0x) 1 0 : 1 : -;
		? (0x) 1 1 : 1 : -;
		? (0x) 1 x : 1 : -;
		? (0x) x 0 : 0 : -;
		? (x0) 1 0 : 0 : -;
		? (x0) 1 0 : 1 : -;
		? (x0) 1 1 : 0 : -;
		? (x0) 1 1 : 1 : -;
		? (x0) 1 x : 0 : -;
		? (x0) 1 x : 1 : -;
		? (x0) x 0 : 0 : -;
		? (x0) x 1 : 0 : -;
		? (x0) x x : 0 : -;
		? (1x) 0 0 : 0 : -;
		? (1x) 0 1 : 0 : -;
		? (1x) 0 x : 0 : -;
		? (1x) 1 0 : 0 : -;
		? (1x) 1 0 : 1 : -;
		? (1x) 1 1 : 1 : -;
		? (1x) 1 x : 1 : -;
		? (1x) x 0 : 0 : -;
		? (x1) 0 0 : 0 : -;
		? (x1) 0 0 : 1 : -;
		? (x1) 0 1 : 0 : -;
		? (x1) 0 1 : 1 : -;
		? (x1) 0 x : 0 : -;
		? (x1) 0 x : 1 : -;
		? (x1) 1 0 : 0 : -;
		? (x1) 1 0 : 1 : -;
		? (x1) 1 x : 1 : -;
		? (x1) x 0 : 0 : -;
		? (x1) x 0 : 1 : -;
		? (x1) x 1 : 1 : -;
		? (x1) x x : 1 : -;
		? 0 r 0 : 0 : -;
		? 0 r 0 : 1 : -;
		? 0 r 1 : 0 : -;
		? 0 r 1 : 1 : -;
		? 0 r x : 0 : -;
		? 0 r x : 1 : -;
		? 1 r 0 : 0 : -;
		? 1 r 0 : 1 : -;
		? 1 r x : 1 : -;
		? x r 0 : 0 : -;
		? x r 0 : 1 : -;
		? x r 1 : 1 : -;
		? x r x : 1 : -;
		? 1 f 0 : 0 : -;
		? 1 f 0 : 1 : -;
		? 1 f 1 : 0 : -;
		? 1 f 1 : 1 : -;
		? 1 f x : 0 : -;
		? 1 f x : 1 : -;
		? x f 0 : 0 : -;
		? x f 1 : 0 : -;
		? x f x : 0 : -;
		? 0 (0x) 0 : 0 : -;
		? 0 (0x) 1 : 0 : -;
		? 0 (0x) x : 0 : -;
		? 1 (0x) 0 : 0 : -;
		? 1 (0x) 0 : 1 : -;
		? 1 (0x) 1 : 1 : -;
		? 1 (0x) x : 1 : -;
		? x (0x) 0 : 0 : -;
		? 1 (x0) 0 : 0 : -;
		? 1 (x0) 0 : 1 : -;
		? 1 (x0) 1 : 0 : -;
		? 1 (x0) 1 : 1 : -;
		? 1 (x0) x : 0 : -;
		? 1 (x0) x : 1 : -;
		? x (x0) 0 : 0 : -;
		? x (x0) 1 : 0 : -;
		? x (x0) x : 0 : -;
		? 0 (1x) 0 : 0 : -;
		? 0 (1x) 1 : 0 : -;
		? 0 (1x) x : 0 : -;
		? 1 (1x) 0 : 0 : -;
		? 1 (1x) 0 : 1 : -;
		? 1 (1x) 1 : 1 : -;
		? 1 (1x) x : 1 : -;
		? x (1x) 0 : 0 : -;
		? 0 (x1) 0 : 0 : -;
		? 0 (x1) 0 : 1 : -;
		? 0 (x1) 1 : 0 : -;
		? 0 (x1) 1 : 1 : -;
		? 0 (x1) x : 0 : -;
		? 0 (x1) x : 1 : -;
		? 1 (x1) 0 : 0 : -;
		? 1 (x1) 0 : 1 : -;
		? 1 (x1) x : 1 : -;
		? x (x1) 0 : 0 : -;
		? x (x1) 0 : 1 : -;
		? x (x1) 1 : 1 : -;
		? x (x1) x : 1 : -;
		? 0 1 r : 0 : -;
		? 0 1 r : 1 : -;
		? 0 x r : 0 : -;
		? 1 0 r : 0 : -;
		? 1 0 r : 1 : -;
		? 1 x r : 1 : -;
		? x 0 r : 0 : -;
		? x 1 r : 1 : -;
		? 0 1 f : 0 : -;
		? 0 1 f : 1 : -;
		? 0 x f : 0 : -;
		? 1 0 f : 0 : -;
		? 1 0 f : 1 : -;
		? 1 1 f : 0 : -;
		? 1 1 f : 1 : -;
		? 1 x f : 0 : -;
		? 1 x f : 1 : -;
		? x 0 f : 0 : -;
		? x 1 f : 0 : -;
		? x 1 f : 1 : -;
		? x x f : 0 : -;
		? 0 1 (0x) : 0 : -;
		? 0 1 (0x) : 1 : -;
		? 0 x (0x) : 0 : -;
		? 1 0 (0x) : 0 : -;
		? 1 0 (0x) : 1 : -;
		? 1 1 (0x) : 1 : -;
		? 1 x (0x) : 1 : -;
		? x 0 (0x) : 0 : -;
		? x 1 (0x) : 1 : -;
		? 0 1 (x0) : 0 : -;
		? 0 1 (x0) : 1 : -;
		? 0 x (x0) : 0 : -;
		? 1 0 (x0) : 0 : -;
		? 1 0 (x0) : 1 : -;
		? 1 1 (x0) : 0 : -;
		? 1 1 (x0) : 1 : -;
		? 1 x (x0) : 0 : -;
		? 1 x (x0) : 1 : -;
		? x 0 (x0) : 0 : -;
		? x 1 (x0) : 0 : -;
		? x 1 (x0) : 1 : -;
		? x x (x0) : 0 : -;
		? 0 1 (1x) : 0 : -;
		? 0 1 (1x) : 1 : -;
		? 0 x (1x) : 0 : -;
		? 1 0 (1x) : 0 : -;
		? 1 0 (1x) : 1 : -;
		? 1 1 (1x) : 1 : -;
		? 1 x (1x) : 1 : -;
		? x 0 (1x) : 0 : -;
		? x 1 (1x) : 1 : -;
		? 0 1 (x1) : 0 : -;
		? 0 1 (x1) : 1 : -;
		? 0 x (x1) : 0 : -;
		? 1 0 (x1) : 0 : -;
		? 1 0 (x1) : 1 : -;
		? 1 x (x1) : 1 : -;
		? x 0 (x1) : 0 : -;
		? x 1 (x1) : 1 : -;
		* ? ? ? : ? : x;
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
	reg notifier;

	// Function: holds its state while the inputs disagree
	lm_c3p_1_udp u0 (Y, notifier, A, B, P);

	// Timing
	specify
		(A => Y) = (0.0, 0.0);
		(B => Y) = (0.0, 0.0);
		(P => Y) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine

