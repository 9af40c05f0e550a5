// celab13 lab cell model, in the style of the kit's sg13g2_stdcell.v

// type: srpuf
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2 (celab13 lab cell)
//   module name      : celab_srpuf_1
//   cell_description : PUF bit, cross-coupled NAND2 pair with both inputs
//                      on Low-Active RESET_B.
//                      Q = !(RESET_B & Q_N), Q_N = !(RESET_B & Q).
//                      RESET_B low: Q = Q_N = 1.
//                      RESET_B rising (and power-up with RESET_B high):
//                      the pair settles as device mismatch decides. The
//                      model cannot know the silicon's bit: it settles to
//                      the parameter INIT (default 0: Q = 0, Q_N = 1), a
//                      documented model choice so that gate-level
//                      simulation is reproducible. Override INIT per
//                      instance to model a measured chip.
//*****************************************************************

module celab_srpuf_1 (Q, Q_N, RESET_B);

	parameter [0:0] INIT = 1'b0;

	output Q, Q_N;
	input RESET_B;

	// Function

	reg int_fwire_st;
	wire int_fwire_nr, int_fwire_nst;

	initial int_fwire_st = INIT;
	always @(posedge RESET_B) int_fwire_st = INIT;

	not (int_fwire_nr, RESET_B);
	not (int_fwire_nst, int_fwire_st);
	or (Q, int_fwire_nr, int_fwire_st);
	or (Q_N, int_fwire_nr, int_fwire_nst);

	// Timing

	specify
		(RESET_B => Q) = (0.0,0.0);
		(RESET_B => Q_N) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
