// flow/primitives.v -- behavioural primitives a student writes for the celab
// security cells (lab 13 logic side, issue 7).
//
// Written as a student writes them: lower-case ports, ACTIVE-HIGH resets and
// sets.  flow/celab_techmap.v maps each one onto a lab cell and inserts the kit
// inverter sg13g2_inv_1 wherever the lab cell's pin is active-low (RESET_B,
// SET_B), as the kit's primitive-mapping guide does for sg13g2_dfrbp_1.
//
// Simulation contract: each primitive behaves as the lab cell's Verilog model
// cells/<cell>/<cell>.v does (active-high here, active-low on the cell), so
// that RTL and gate level agree cycle by cycle.  Parameters are passed on to
// the lab cell instance by the techmap under the model's own names.
//   ro_stage  #(SIZE)   y = !(en & a)                 -> celab_rostage_<SIZE>
//   arb_stage           c=0: ya=a, yb=b; c=1: ya=b, yb=a -> celab_arbstage_1 (XA, XB)
//   arbiter             SR (NAND) latch s, evaluated once the time step has
//                       settled (#0): a,b both 0 -> s=x (idle, no decision);
//                       a&!b -> s=1; b&!a -> s=0; both 1 -> s holds, but both
//                       rising in the same time step from idle -> s=x (a tie:
//                       the model cannot know the winner).  q = !b | s,
//                       qn = !a | !s (idle: q = qn = 1)  -> celab_arbiter_1
//   puf_bit   #(INIT)   q = 1 while rst=1; s = INIT at power-up and at every
//                       reset release; q = s              -> celab_srpuf_1 (RESET_B)
//   trng_bit  #(RESOLVE, SEED)  q = x while clk=1; at each falling clk edge
//                       q = RESOLVE (SEED == 0) or $random(seed) & 1; power-up x
//                                                     -> celab_mtrng_1
//   canary_ff           q <= d at posedge clk (no reset, power-up x) -> celab_glitch_1
//   shield_cmp          y = !(a ^ b)                  -> celab_shield_1
//   alarm               SR (NAND) latch s: set&!rst -> s=1; rst&!set -> s=0;
//                       both -> s=x; neither -> hold; power-up x.
//                       q = set | s, qn = rst | !s   -> celab_alarm_1 (SET_B, RESET_B)
// The real cells are analogue (a race, a metastable latch, a mismatch-driven
// power-up state): the parameters stand for one chip's outcome so that the
// simulation is deterministic; an arbiter tie stays x (see tb_celab_cr8x8.v).
// Yosys reads this file with `read_verilog -lib` (interfaces only); Icarus
// reads it for the RTL simulation.
`timescale 1ns/10ps

module ro_stage #(parameter SIZE = 1) (input en, input a, output y);
    assign y = ~(en & a);
endmodule

module arb_stage (input a, input b, input c, output ya, output yb);
    assign ya = c ? b : a;
    assign yb = c ? a : b;
endmodule

module arbiter (input a, input b, output q, output qn);
    reg s, pa, pb;
    initial begin s = 1'bx; pa = 1'b0; pb = 1'b0; end
    assign q  = ~b | s;
    assign qn = ~a | ~s;
    always @(a or b) begin
        #0;
        if (a === 1'b1 && b === 1'b1) begin
            if (pa !== 1'b1 && pb !== 1'b1) s = 1'bx;
        end
        else if (a === 1'b1 && b === 1'b0) s = 1'b1;
        else if (a === 1'b0 && b === 1'b1) s = 1'b0;
        else if (a === 1'b0 && b === 1'b0) s = 1'bx;
        else s = 1'bx;
        pa = a; pb = b;
    end
endmodule

module puf_bit #(parameter [0:0] INIT = 1'b0) (input rst, output q);
    reg s;
    initial s = INIT;
    always @(negedge rst) s = INIT;
    assign q = (rst === 1'b0) ? s : (rst === 1'b1) ? 1'b1 : 1'bx;
endmodule

module trng_bit #(parameter [0:0] RESOLVE = 1'b1, parameter integer SEED = 0) (input clk, output reg q);
`ifndef SYNTHESIS  // Yosys reads the interface only and rejects $random
    integer seed;
    initial begin q = 1'bx; seed = SEED; end
    always @(posedge clk) q = 1'bx;
    always @(negedge clk)
        if (clk === 1'b0) q = (SEED == 0) ? RESOLVE : ($random(seed) & 1);
`endif
endmodule

module canary_ff (input d, input clk, output reg q);
    always @(posedge clk) q <= d;
endmodule

module shield_cmp (input a, input b, output y);
    assign y = ~(a ^ b);
endmodule

module alarm (input set, input rst, output q, output qn);
    reg s;
    initial s = 1'bx;
    assign q  = set | s;
    assign qn = rst | ~s;
    always @(set or rst)
        if (set === 1'b1 && rst === 1'b0)      s = 1'b1;
        else if (rst === 1'b1 && set === 1'b0) s = 1'b0;
        else if (set === 1'b0 && rst === 1'b0) s = s;
        else s = 1'bx;
endmodule
