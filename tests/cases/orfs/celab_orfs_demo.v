// tests/cases/orfs/celab_orfs_demo.v -- a small design of its own for
// tests/orfs.test: flow/orfs.mk on OpenROAD-flow-scripts' ihp-sg13g2 platform.
// Two registered 4-bit words, a 4-bit counter of their differences, a
// reset-less 3-flop delay line (the flops dfflibmap would map to the lab
// canary flop celab_glitch_1 without flow/orfs.mk's DONT_USE_CELLS) and one
// instanced lab cell, celab_shield_1 (XNOR compare of bit 0).
module celab_orfs_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] cnt,
    output wire       same0,
    output wire       late
);
    reg [3:0] ra, rb, c;
    reg [2:0] dl;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin ra <= 4'd0; rb <= 4'd0; c <= 4'd0; end
        else begin ra <= a; rb <= b; c <= c + {3'd0, |(ra ^ rb)}; end
    // no reset: plain D flops
    always @(posedge clk) dl <= {dl[1:0], c[3]};
    // the lab cell, instanced by name (its Liberty comes from flow/orfs.mk)
    celab_shield_1 u_cmp (.A(ra[0]), .B(rb[0]), .Y(same0));
    assign cnt  = c;
    assign late = dl[2];
endmodule
