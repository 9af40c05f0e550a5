// type: tap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : celab13 (IHP SG13G2 lab cells)
//   module name      : celab_tap_1
//   cell_description : Well and substrate tap (no logic)
//*****************************************************************

module celab_tap_1 ();

	// Timing

`ifndef FUNCTIONAL
	specify
	endspecify
`endif

endmodule
`endcelldefine
