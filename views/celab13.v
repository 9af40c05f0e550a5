// celab13.v -- every lab cell's cells/<cell>/<cell>.v, in cell-name order
// written by `tclsh bin/celab libviews` (do not edit: edit the cell's file)

// ---- cells/celab_alarm_1/celab_alarm_1.v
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
//   module name      : celab_alarm_1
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

module celab_alarm_1 (Q, Q_N, RESET_B, SET_B);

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

// ---- cells/celab_alarm_2/celab_alarm_2.v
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

// ---- cells/celab_alarm_hv_1/celab_alarm_hv_1.v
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
//   technology       : SG13G2 (celab13 lab cell, 3.3 V thick-oxide row)
//   module name      : celab_alarm_hv_1
//   cell_description : Sticky alarm latch (3.3 V, sg13_hv devices), Low-Active SET_B and RESET_B,
//                      cross-coupled NAND2 pair.
//                      Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q).
//                      SET_B low: Q = 1, Q_N = 0, kept after SET_B rises.
//                      RESET_B low: Q = 0, Q_N = 1.
//                      Both low: Q = Q_N = 1 (not complementary); the input
//                      released last decides the state kept; both released
//                      in the same instant: a race (model answer depends on
//                      the simulator's event order).
//*****************************************************************

module celab_alarm_hv_1 (Q, Q_N, RESET_B, SET_B);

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

// ---- cells/celab_antenna_1/celab_antenna_1.v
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

// ---- cells/celab_arbiter_1/celab_arbiter_1.v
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

// type: arbiter
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2 (celab13 lab cell)
//   module name      : celab_arbiter_1
//   cell_description : SR arbiter, cross-coupled NAND2 pair.
//                      Q_N = !(A & Q), Q = !(B & Q_N).
//                      A and B low: idle, Q = Q_N = 1.
//                      A rises first: Q = 1, Q_N = 0 (A won); B first: Q = 0,
//                      Q_N = 1; the decision holds while both stay high.
//                      A and B rising in the same instant: a metastable
//                      race, resolved in silicon by mismatch; the model's
//                      answer then depends on the simulator's event order.
//*****************************************************************

module celab_arbiter_1 (Q, Q_N, A, B);

	output Q, Q_N;
	input A, B;

	// Function

	wire int_fwire_st, int_fwire_na, int_fwire_nb, int_fwire_nst;

	celab_udp_nandlatch (int_fwire_st, B, A);
	not (int_fwire_nb, B);
	or (Q, int_fwire_nb, int_fwire_st);
	not (int_fwire_na, A);
	not (int_fwire_nst, int_fwire_st);
	or (Q_N, int_fwire_na, int_fwire_nst);

	// Timing

	specify
		(A => Q) = (0.0,0.0);
		(A => Q_N) = (0.0,0.0);
		(B => Q) = (0.0,0.0);
		(B => Q_N) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// ---- cells/celab_arbstage_1/celab_arbstage_1.v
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

// ---- cells/celab_decap_1/celab_decap_1.v
// type: decap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : celab13 (IHP SG13G2 lab cells)
//   module name      : celab_decap_1
//   cell_description : Decoupling capacitance, 3 sites (no logic)
//*****************************************************************

module celab_decap_1 ();

	// Timing

`ifndef FUNCTIONAL
	specify
	endspecify
`endif

endmodule
`endcelldefine

// ---- cells/celab_decap_4/celab_decap_4.v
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

// ---- cells/celab_decap_8/celab_decap_8.v
// type: decap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   library          : celab13 (IHP SG13G2 lab cells)
//   module name      : celab_decap_8
//   cell_description : Decoupling capacitance, 7 sites (no logic)
//*****************************************************************

module celab_decap_8 ();

	// Timing

`ifndef FUNCTIONAL
	specify
	endspecify
`endif

endmodule
`endcelldefine

// ---- cells/celab_glitch_1/celab_glitch_1.v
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

// ---- cells/celab_mtrng_1/celab_mtrng_1.v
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

// ---- cells/celab_rostage_1/celab_rostage_1.v
// type: rostage 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_rostage_1
//   cell_description : ring-oscillator stage, Y = !(EN & A), x1 drive
//*****************************************************************

module celab_rostage_1 (Y, A, EN);
		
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

// ---- cells/celab_rostage_2/celab_rostage_2.v
// type: rostage 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_rostage_2
//   cell_description : ring-oscillator stage, Y = !(EN & A), double drive
//*****************************************************************

module celab_rostage_2 (Y, A, EN);
		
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

// ---- cells/celab_rostage_4/celab_rostage_4.v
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

// ---- cells/celab_shield_1/celab_shield_1.v
// type: xnor2 
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : celab_shield_1
//   cell_description : shield compare, Y = A XNOR B (A driven shield
//                      wire, B returned shield wire), x1 drive
//*****************************************************************

module celab_shield_1 (Y, A, B);
		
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

// ---- cells/celab_shield_2/celab_shield_2.v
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

// ---- cells/celab_srpuf_1/celab_srpuf_1.v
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

// ---- cells/celab_tap_1/celab_tap_1.v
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
