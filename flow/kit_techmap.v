// flow/kit_techmap.v -- Yosys techmap: the same primitives onto kit cells only
// (sg13g2_stdcell), for the area comparison in flow/area.md.  Each primitive
// becomes the kit cells a student would use without the lab cell:
//   ro_stage   nand2                      arb_stage  2 x mux2
//   arbiter    NAND2 SR latch + 2 inv     puf_bit    NAND2 latch with reset + inv
//   trng_bit   dlhq latch + inv           canary_ff  dfrbpq (RESET_B tied high)
//   shield_cmp xnor2                      alarm      NAND2 SR latch + 2 inv
// Not a simulation equivalent of the analogue cells (race, power-up state,
// metastability): it is used for area only.
module ro_stage (en, a, y);
    parameter SIZE = 1;
    input en, a; output y;
    sg13g2_nand2_1 _TECHMAP_REPLACE_ (.A(en), .B(a), .Y(y));
endmodule

module arb_stage (a, b, c, ya, yb);
    input a, b, c; output ya, yb;
    sg13g2_mux2_1 m0 (.A0(a), .A1(b), .S(c), .X(ya));
    sg13g2_mux2_1 m1 (.A0(b), .A1(a), .S(c), .X(yb));
endmodule

module arbiter (a, b, q, qn);
    input a, b; output q, qn;
    wire a_n, b_n, x, y;
    sg13g2_inv_1 ia (.A(a), .Y(a_n));
    sg13g2_inv_1 ib (.A(b), .Y(b_n));
    sg13g2_nand2_1 n0 (.A(a_n), .B(y), .Y(x));
    sg13g2_nand2_1 n1 (.A(b_n), .B(x), .Y(y));
    assign q = x; assign qn = y;
endmodule

module puf_bit (rst, q);
    parameter INIT = 1'b0;
    input rst; output q;
    wire rst_b, x, y;
    sg13g2_inv_1 rst_inv (.A(rst), .Y(rst_b));
    sg13g2_nand2_1 n0 (.A(rst_b), .B(y), .Y(x));
    sg13g2_nand2_1 n1 (.A(rst_b), .B(x), .Y(y));
    assign q = x;
endmodule

module trng_bit (clk, q);
    parameter RESOLVE = 1'b1;
    parameter SEED = 0;
    input clk; output q;
    wire qn;
    sg13g2_inv_1 i0 (.A(q), .Y(qn));
    sg13g2_dlhq_1 l0 (.D(qn), .GATE(clk), .Q(q));
endmodule

module canary_ff (d, clk, q);
    input d, clk; output q;
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.D(d), .CLK(clk), .RESET_B(1'b1), .Q(q));
endmodule

module shield_cmp (a, b, y);
    input a, b; output y;
    sg13g2_xnor2_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .Y(y));
endmodule

module alarm (set, rst, q, qn);
    input set, rst; output q, qn;
    wire set_b, rst_b;
    sg13g2_inv_1 set_inv (.A(set), .Y(set_b));
    sg13g2_inv_1 rst_inv (.A(rst), .Y(rst_b));
    sg13g2_nand2_1 n0 (.A(set_b), .B(qn), .Y(q));
    sg13g2_nand2_1 n1 (.A(rst_b), .B(q), .Y(qn));
endmodule
