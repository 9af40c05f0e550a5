// type: decap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : celab13 (IHP SG13G2 lab cells)
//   module name      : celab_decap_4
//   cell_description : Decoupling capacitance, 4 sites (no logic)
//*****************************************************************

module celab_decap_4 ();

	// Timing

`ifndef FUNCTIONAL
	specify
	endspecify
`endif

endmodule
`endcelldefine
