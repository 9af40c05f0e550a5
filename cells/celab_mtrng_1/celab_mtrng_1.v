// type: trng
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_mtrng_1
//   cell_description : metastable-latch TRNG bit. CLK high: the latch is
//                      equalised (Q undefined, mid-rail). CLK falling: the
//                      latch resolves on noise and mismatch; Q holds the bit
//                      until CLK rises again.
//   model choice     : silicon gives a random bit; this model is
//                      deterministic so that gate-level simulation is
//                      reproducible:
//                        SEED == 0 : every resolution gives RESOLVE
//                        SEED != 0 : bit 0 of $random(seed), seed starting
//                                    at SEED (IEEE 1364 $random is the same
//                                    sequence in every simulator)
//                      RESOLVE default 1'b1 = the value the extracted layout
//                      resolves to in ngspice at typ and slow (bin/celab sim;
//                      its residual parasitic asymmetry decides, Q = 1).
//*****************************************************************

module celab_mtrng_1 (Q, CLK);

	output Q;
	input CLK;
	parameter [0:0] RESOLVE = 1'b1;
	parameter integer SEED = 0;
	reg notifier;
	wire delayed_CLK;

	// Function

	reg int_q;
	integer seed;

	initial begin
		int_q = 1'bx;
		seed = SEED;
	end

	always @(posedge delayed_CLK) int_q = 1'bx;
	always @(negedge delayed_CLK)
		if (delayed_CLK === 1'b0) begin
			if (SEED == 0) int_q = RESOLVE;
			else int_q = $random(seed) & 1;
		end
	always @(notifier) int_q = 1'bx;

	buf (Q, int_q);

        // Timing

	specify
		(posedge CLK => (Q : 1'bx)) = (0.0,0.0);
		(negedge CLK => (Q : 1'bx)) = (0.0,0.0);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

	assign delayed_CLK = CLK;

endmodule
`endcelldefine
