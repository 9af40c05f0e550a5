// type: arbstage 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_arbstage_1
//   cell_description : arbiter-PUF switch, two crossed 2:1 multiplexers:
//                      C=0 XA=A XB=B, C=1 XA=B XB=A, x1 drive
//*****************************************************************

module celab_arbstage_1 (XA, XB, A, B, C);
		
	output XA, XB;
	input A, B, C;

	// Function
	// Each output is a 2:1 mux written with gate primitives; the third
	// (consensus) product keeps the output known when C is x and A == B,
	// as the kit's ihp_mux2 primitive does.

	wire int_fwire_0, int_fwire_1, int_fwire_2, int_fwire_3;
	wire int_fwire_4, int_fwire_5, int_fwire_6;

	not (int_fwire_0, C);
	and (int_fwire_1, A, int_fwire_0);
	and (int_fwire_2, B, C);
	and (int_fwire_3, A, B);
	or (XA, int_fwire_1, int_fwire_2, int_fwire_3);
	and (int_fwire_4, B, int_fwire_0);
	and (int_fwire_5, A, C);
	and (int_fwire_6, A, B);
	or (XB, int_fwire_4, int_fwire_5, int_fwire_6);

        // Timing

	specify
		(posedge A => (XA : A)) = (0.0,0.0);
		(negedge A => (XA : A)) = (0.0,0.0);
		(posedge B => (XA : B)) = (0.0,0.0);
		(negedge B => (XA : B)) = (0.0,0.0);
		if (A == 1'b0 && B == 1'b1)
			(posedge C => (XA : C)) = (0.0,0.0);
		if (A == 1'b0 && B == 1'b1)
			(negedge C => (XA : C)) = (0.0,0.0);
		ifnone 
			(negedge C => (XA:C)) = (0.0,0.0);
		ifnone 
			(posedge C => (XA:C)) = (0.0,0.0);
		if (A == 1'b1 && B == 1'b0)
			(posedge C => (XA : C)) = (0.0,0.0);
		if (A == 1'b1 && B == 1'b0)
			(negedge C => (XA : C)) = (0.0,0.0);
		(posedge A => (XB : A)) = (0.0,0.0);
		(negedge A => (XB : A)) = (0.0,0.0);
		(posedge B => (XB : B)) = (0.0,0.0);
		(negedge B => (XB : B)) = (0.0,0.0);
		if (A == 1'b0 && B == 1'b1)
			(posedge C => (XB : C)) = (0.0,0.0);
		if (A == 1'b0 && B == 1'b1)
			(negedge C => (XB : C)) = (0.0,0.0);
		ifnone 
			(negedge C => (XB:C)) = (0.0,0.0);
		ifnone 
			(posedge C => (XB:C)) = (0.0,0.0);
		if (A == 1'b1 && B == 1'b0)
			(posedge C => (XB : C)) = (0.0,0.0);
		if (A == 1'b1 && B == 1'b0)
			(negedge C => (XB : C)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
