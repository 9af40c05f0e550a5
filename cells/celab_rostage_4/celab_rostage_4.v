// type: rostage 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_rostage_4
//   cell_description : ring-oscillator stage, Y = !(EN & A), x4 drive
//*****************************************************************

module celab_rostage_4 (Y, A, EN);
		
	output Y;
	input A, EN;

	// Function

	wire int_fwire_0;

	and (int_fwire_0, A, EN);
	not (Y, int_fwire_0);

        // Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
		(posedge EN => (Y : EN)) = (0.0,0.0);
		(negedge EN => (Y : EN)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
