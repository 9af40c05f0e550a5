// type: xnor2 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_shield_2
//   cell_description : shield compare, Y = A XNOR B (A driven shield
//                      wire, B returned shield wire), x2 drive
//*****************************************************************

module celab_shield_2 (Y, A, B);
		
	output Y;
	input A, B;

	// Function

	wire int_fwire_0;

	xor (int_fwire_0, A, B);
	not (Y, int_fwire_0);
        
        // Timing

	specify
		if ((B == 1'b1))
			(posedge A => (Y : A)) = (0.0,0.0);
		if ((B == 1'b1))
			(negedge A => (Y : A)) = (0.0,0.0);
		ifnone 
			(negedge A => (Y:A)) = (0.0,0.0);
		ifnone 
			(posedge A => (Y:A)) = (0.0,0.0);
		if ((B == 1'b0))
			(posedge A => (Y : A)) = (0.0,0.0);
		if ((B == 1'b0))
			(negedge A => (Y : A)) = (0.0,0.0);
		if ((A == 1'b1))
			(posedge B => (Y : B)) = (0.0,0.0);
		if ((A == 1'b1))
			(negedge B => (Y : B)) = (0.0,0.0);
		ifnone 
			(negedge B => (Y:B)) = (0.0,0.0);
		ifnone 
			(posedge B => (Y:B)) = (0.0,0.0);
		if ((A == 1'b0))
			(posedge B => (Y : B)) = (0.0,0.0);
		if ((A == 1'b0))
			(negedge B => (Y : B)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
