// type: antenna
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : celab13 (IHP SG13G2 lab cells)
//   module name      : celab_antenna_1
//   cell_description : Antenna diode, N+/substrate from A to VSS (no logic)
//*****************************************************************

module celab_antenna_1 (A);

	input A;

	// Timing

`ifndef FUNCTIONAL
	specify
	endspecify
`endif

endmodule
`endcelldefine
