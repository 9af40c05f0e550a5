// flow/celab_cells_bb.v -- interfaces of the celab lab cells for Yosys
// (read with `read_verilog -lib`: blackboxes, kept as instances).  Not a
// simulation model: the models are cells/<cell>/<cell>.v.  Power pins are
// left out, as in the kit's sg13g2_stdcell.v.  Keep the pin names in step
// with cells/<cell>/<cell>.v (tests/flow.test compares them).
(* blackbox *) module celab_rostage_1 (input EN, input A, output Y); endmodule
(* blackbox *) module celab_rostage_2 (input EN, input A, output Y); endmodule
(* blackbox *) module celab_arbstage_1 (input A, input B, input C, output XA, output XB); endmodule
(* blackbox *) module celab_arbiter_1 (input A, input B, output Q, output Q_N); endmodule
(* blackbox *) module celab_srpuf_1 (input RESET_B, output Q, output Q_N); parameter [0:0] INIT = 1'b0; endmodule
(* blackbox *) module celab_mtrng_1 (input CLK, output Q); parameter [0:0] RESOLVE = 1'b1; parameter integer SEED = 0; endmodule
(* blackbox *) module celab_glitch_1 (input D, input CLK, output Q); endmodule
(* blackbox *) module celab_shield_1 (input A, input B, output Y); endmodule
(* blackbox *) module celab_alarm_1 (input SET_B, input RESET_B, output Q, output Q_N); endmodule
(* blackbox *) module celab_tap_1 (); endmodule
(* blackbox *) module celab_decap_1 (); endmodule
