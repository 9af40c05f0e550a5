// flow/primitives.v -- behavioural primitives a student writes for the celab
// security cells (lab 13 logic side, issue 7).
//
// Written as a student writes them: lower-case ports, ACTIVE-HIGH resets and
// sets.  flow/celab_techmap.v maps each one onto a lab cell and inserts the kit
// inverter sg13g2_inv_1 wherever the lab cell's pin is active-low (RESET_B,
// SET_B), as the kit's primitive-mapping guide does for sg13g2_dfrbp_1.
//
// Simulation contract (the lab cells' Verilog models cells/<cell>/<cell>.v must
// behave the same for the RTL vs gate-level comparison to pass; the parameter
// names are passed on to the lab cell instances by the techmap):
//   ro_stage  #(SIZE)   y = !(en & a)                 -> celab_rostage_<SIZE>
//   arb_stage           c=0: ya=a, yb=b; c=1: ya=b, yb=a -> celab_arbstage_1
//   arbiter   #(TIE)    evaluated once the time step has settled (#0):
//                       a&!b -> q=1; b&!a -> q=0; a,b both rose in the same
//                       time step -> q=TIE; otherwise q holds.  Power-up q=TIE.
//                       qn = !q                       -> celab_arbiter_1
//   puf_bit   #(POWERUP) power-up and after every reset release q=POWERUP;
//                       q=0 while rst=1               -> celab_srpuf_1 (RESET_B)
//   trng_bit  #(SEED)   16-bit Fibonacci LFSR s, power-up s=SEED; at each
//                       posedge clk: s <= {s[14:0], s[15]^s[13]^s[12]^s[10]},
//                       q <= that new bit.  Power-up q=0.  -> celab_mtrng_1
//   canary_ff           q <= d at posedge clk (no reset) -> celab_glitch_1
//   shield_cmp          y = !(a ^ b)                  -> celab_shield_1
//   alarm               rst=1 -> q=0; else set=1 -> q=1; else hold (sticky);
//                       qn = !q; power-up q=0.  rst wins over set.
//                                                     -> celab_alarm_1 (SET_B, RESET_B)
// The real cells are analogue (a race, a metastable latch, a mismatch-driven
// power-up state): the parameters stand for one chip's outcome so that the
// simulation is deterministic.  Yosys reads this file with `read_verilog -lib`
// (interfaces only); Icarus reads it for the RTL simulation.
`timescale 1ns/10ps

module ro_stage #(parameter SIZE = 1) (input en, input a, output y);
    assign y = ~(en & a);
endmodule

module arb_stage (input a, input b, input c, output ya, output yb);
    assign ya = c ? b : a;
    assign yb = c ? a : b;
endmodule

module arbiter #(parameter TIE = 0) (input a, input b, output reg q, output qn);
    reg pa, pb;
    initial begin q = TIE; pa = 1'b0; pb = 1'b0; end
    assign qn = ~q;
    always @(a or b) begin
        #0;
        if (a === 1'b1 && b !== 1'b1)      q = 1'b1;
        else if (b === 1'b1 && a !== 1'b1) q = 1'b0;
        else if (a === 1'b1 && b === 1'b1 && pa !== 1'b1 && pb !== 1'b1) q = TIE;
        pa = a; pb = b;
    end
endmodule

module puf_bit #(parameter POWERUP = 0) (input rst, output reg q);
    initial q = POWERUP;
    always @(rst) q = (rst === 1'b0) ? POWERUP : 1'b0;
endmodule

module trng_bit #(parameter [15:0] SEED = 16'hACE1) (input clk, output reg q);
    reg [15:0] s;
    initial begin s = SEED; q = 1'b0; end
    always @(posedge clk) begin
        s <= {s[14:0], s[15] ^ s[13] ^ s[12] ^ s[10]};
        q <= s[15] ^ s[13] ^ s[12] ^ s[10];
    end
endmodule

module canary_ff (input d, input clk, output reg q);
    always @(posedge clk) q <= d;
endmodule

module shield_cmp (input a, input b, output y);
    assign y = ~(a ^ b);
endmodule

module alarm (input set, input rst, output reg q, output qn);
    initial q = 1'b0;
    assign qn = ~q;
    always @(set or rst)
        if (rst) q = 1'b0;
        else if (set) q = 1'b1;
endmodule
