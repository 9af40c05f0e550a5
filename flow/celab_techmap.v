// flow/celab_techmap.v -- Yosys techmap: the primitives of flow/primitives.v
// onto the celab lab cells.  Use after `synth` (primitives read as blackboxes
// with `read_verilog -lib flow/primitives.v`):
//     techmap -map flow/celab_techmap.v
// Active-high reset/set of a primitive becomes the lab cell's active-low pin
// through one kit inverter sg13g2_inv_1 (named rst_inv / set_inv), as the kit's
// primitive-mapping guide does for sg13g2_dfrbp_1 RESET_B.
// The parameters that stand for one chip's outcome (INIT, RESOLVE, SEED: the names of the cell models) are
// passed to the lab cell instance for its simulation model.

module ro_stage (en, a, y);
    parameter SIZE = 1;
    input en, a; output y;
    generate
        if (SIZE == 2) celab_rostage_2 _TECHMAP_REPLACE_ (.EN(en), .A(a), .Y(y));
        else           celab_rostage_1 _TECHMAP_REPLACE_ (.EN(en), .A(a), .Y(y));
    endgenerate
endmodule

module arb_stage (a, b, c, ya, yb);
    input a, b, c; output ya, yb;
    celab_arbstage_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .XA(ya), .XB(yb));
endmodule

module arbiter (a, b, q, qn);
    input a, b; output q, qn;
    celab_arbiter_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .Q(q), .Q_N(qn));
endmodule

module puf_bit (rst, q);
    parameter INIT = 1'b0;
    input rst; output q;
    wire rst_b;
    sg13g2_inv_1 rst_inv (.A(rst), .Y(rst_b));
    celab_srpuf_1 #(.INIT(INIT)) _TECHMAP_REPLACE_ (.RESET_B(rst_b), .Q(q), .Q_N());
endmodule

module trng_bit (clk, q);
    parameter RESOLVE = 1'b1;
    parameter SEED = 0;
    input clk; output q;
    celab_mtrng_1 #(.RESOLVE(RESOLVE), .SEED(SEED)) _TECHMAP_REPLACE_ (.CLK(clk), .Q(q));
endmodule

module canary_ff (d, clk, q);
    input d, clk; output q;
    celab_glitch_1 _TECHMAP_REPLACE_ (.D(d), .CLK(clk), .Q(q));
endmodule

module shield_cmp (a, b, y);
    input a, b; output y;
    celab_shield_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .Y(y));
endmodule

module alarm (set, rst, q, qn);
    input set, rst; output q, qn;
    wire set_b, rst_b;
    sg13g2_inv_1 set_inv (.A(set), .Y(set_b));
    sg13g2_inv_1 rst_inv (.A(rst), .Y(rst_b));
    celab_alarm_1 _TECHMAP_REPLACE_ (.SET_B(set_b), .RESET_B(rst_b), .Q(q), .Q_N(qn));
endmodule
