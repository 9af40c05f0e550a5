// celab13 lab cell model, in the style of the kit's sg13g2_stdcell.v / sg13g2_udp.v

`timescale 1ns/10ps
`ifdef _udp_def_celab_nandlatch_
`else
`define _udp_def_celab_nandlatch_
// State of a cross-coupled NAND2 pair  q1 = !(s_b & q0), q0 = !(r_b & q1):
// the value q1 keeps once both inputs are high. Both inputs low is not a
// stored state (both outputs are 1): the state is x until one input rises,
// and the input that is released last decides. Two inputs changing in the
// same simulation instant are applied one after the other in the order the
// simulator picks (Icarus: the order of the assignments), so the model's
// answer to a same-instant race is arbitrary, not a prediction.
primitive celab_udp_nandlatch (q, s_b, r_b);
	output q;
	reg q;
	input s_b, r_b;

	table
	//	s_b r_b : q : q+
		0 1 : ? : 1;
		1 0 : ? : 0;
		0 0 : ? : x;
		1 1 : ? : -;
		x 1 : 1 : 1;
		1 x : 0 : 0;
	endtable
endprimitive
`endif

// type: alarm
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2 (celab13 lab cell)
//   module name      : celab_alarm_2
//   cell_description : Sticky alarm latch, Low-Active SET_B and RESET_B,
//                      cross-coupled NAND2 pair.
//                      Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
//                      SET_B low: Q = 1, Q_N = 0, kept after SET_B rises.
//                      RESET_B low: Q = 0, Q_N = 1.
//                      Both low: Q = Q_N = 1 (not complementary); the input
//                      released last decides the state kept; both released
//                      in the same instant: a race (model answer depends on
//                      the simulator's event order).
//*****************************************************************

module celab_alarm_2 (Q, Q_N, RESET_B, SET_B);

	output Q, Q_N;
	input RESET_B, SET_B;

	// Function

	wire int_fwire_st, int_fwire_ns, int_fwire_nr, int_fwire_nst;

	celab_udp_nandlatch (int_fwire_st, SET_B, RESET_B);
	not (int_fwire_ns, SET_B);
	or (Q, int_fwire_ns, int_fwire_st);
	not (int_fwire_nr, RESET_B);
	not (int_fwire_nst, int_fwire_st);
	or (Q_N, int_fwire_nr, int_fwire_nst);

	// Timing

	specify
		(SET_B => Q) = (0.0,0.0);
		(SET_B => Q_N) = (0.0,0.0);
		(RESET_B => Q) = (0.0,0.0);
		(RESET_B => Q_N) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
