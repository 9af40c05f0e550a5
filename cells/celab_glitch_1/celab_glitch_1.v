// type: dff
`timescale 1ns/10ps

`ifdef _udp_def_celab_dff_
`else
`define _udp_def_celab_dff_
// positive-edge D flip-flop with notifier v (any notifier event -> x)
primitive celab_udp_dff (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
	//	v  clk   d : q : q+
		*   ?    ? : ? : x;
		?  (01)  0 : ? : 0;
		?  (01)  1 : ? : 1;
		?  (x1)  0 : 0 : 0;
		?  (x1)  1 : 1 : 1;
		?  (0x)  0 : 0 : -;
		?  (0x)  1 : 1 : -;
		?  (?0)  ? : ? : -;
		?  (1x)  ? : ? : -;
		?   ?    * : ? : -;
	endtable
endprimitive
`endif

`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_glitch_1
//   cell_description : canary capture flop: positive-edge D flip-flop,
//                      Q = D sampled at CLK rising. Logically a kit
//                      sg13g2_dfrbp_1 without reset and Q_N; its master
//                      is written through one NMOS pass device, so its
//                      capture of a 1 is the first in a design to fail
//                      when VDD dips (see README). The timing values
//                      below are placeholders (0.0, as the kit's model);
//                      the real numbers belong in the cell's Liberty file.
//*****************************************************************

module celab_glitch_1 (Q, CLK, D);

	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	// Function
	wire int_fwire_IQ;

	celab_udp_dff (int_fwire_IQ, notifier, delayed_CLK, delayed_D);
	buf (Q, int_fwire_IQ);

        // Timing

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
