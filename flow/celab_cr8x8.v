// flow/celab_cr8x8.v -- 8-bit challenge / 8-bit response block built from the
// celab security cells, written in RTL with the primitives of flow/primitives.v.
//
// Ports (clk rising edge; rst active high, synchronous for the logic; the
// puf_bit and alarm primitives take it as their asynchronous reset):
//   start     latch chal and run one evaluation (ignored while alarm_out = 1)
//   mode      0: skewed launch (self-test: the top path is launched one clock
//             before the bottom path, so every arbiter sees a clear winner and
//             the result is the parity of the stage controls, by construction);
//             1: simultaneous launch (the arbiter-PUF race proper; in a
//             zero-delay simulation every arbiter sees a tie and its model
//             gives x: the winner is decided by silicon mismatch only)
//   ro_en     1: close the ring of ro_stage cells (free running, asynchronous);
//             0: the ring is opened through a flop and stepped once a clock.
//             A zero-delay simulator cannot run a free ring: benches keep 0.
//   alarm_in  external tamper input; with the glitch canary it sets the
//             sticky alarm, which is cleared only by rst
//   resp      response (0 while alarm_out = 1), valid when valid = 1
//   rnd       bit of the metastable-latch TRNG, one per clock, resolved at
//             the falling clk edge (x while clk = 1, as the cell)
//   ro_out    the sampled ring output
// Sequence after start: L1 launch top (and bottom if mode = 1), L2 launch
// bottom, CAP capture resp = arbiter bits ^ SR-PUF key, DROP release launch.
//
// Lab cells used (after flow/celab_techmap.v):
//   celab_arbstage_1 x64  8 arbiter-PUF chains of 8 stages
//   celab_arbiter_1  x8   one per chain
//   celab_srpuf_1    x8   power-up key bits
//   celab_rostage_1  x2, celab_rostage_2 x1  the 3-stage ring
//   celab_mtrng_1    x1   TRNG
//   celab_glitch_1   x1   canary flop beside the toggle flop t
//   celab_shield_1   x1   compares canary and t
//   celab_alarm_1    x1   sticky alarm
//   celab_tap_1, celab_decap_1: no logic; placed by the physical flow
//   (tapcell script and fill cells in flow/config.mk), not instanced here.
`timescale 1ns/10ps

module celab_cr8x8 (
    input            clk,
    input            rst,
    input            start,
    input            mode,
    input            ro_en,
    input            alarm_in,
    input      [7:0] chal,
    output     [7:0] resp,
    output           valid,
    output           busy,
    output           alarm_out,
    output           rnd,
    output           ro_out
);
    // one chip's outcome of the analogue cells (see flow/primitives.v)
    localparam [7:0]  KEY  = 8'b1011_0100;   // SR-PUF power-up states (INIT)
    localparam integer SEED = 1313;          // TRNG model: $random seed

    localparam IDLE = 3'd0, L1 = 3'd1, L2 = 3'd2, CAP = 3'd3, DROP = 3'd4;

    reg  [2:0] st;
    reg  [7:0] ch, r;
    reg        md, la, lb, v;
    wire [7:0] key, arb_q, arb_qn;
    wire       alarm_q, alarm_qn;

    // ---- sequencer -----------------------------------------------------
    always @(posedge clk)
        if (rst) begin
            st <= IDLE; ch <= 8'd0; r <= 8'd0; md <= 1'b0;
            la <= 1'b0; lb <= 1'b0; v <= 1'b0;
        end else case (st)
            IDLE: if (start & alarm_qn) begin
                      ch <= chal; md <= mode; v <= 1'b0; st <= L1;
                  end
            L1:   begin la <= 1'b1; lb <= md; st <= L2; end
            L2:   begin lb <= 1'b1; st <= CAP; end
            CAP:  begin r <= arb_q ^ key; v <= 1'b1; st <= DROP; end
            DROP: begin la <= 1'b0; lb <= 1'b0; st <= IDLE; end
            default: st <= IDLE;
        endcase

    assign busy  = (st != IDLE);
    assign valid = v & alarm_qn;
    assign resp  = r & {8{alarm_qn}};

    // ---- arbiter PUF: 8 chains x 8 stages --------------------------------
    // chain 0 stage j is steered by chal[j]; chain i>0 by chal[j] & chal[(j+i)%8]
    genvar i, j;
    generate
        for (i = 0; i < 8; i = i + 1) begin : chain
            wire [8:0] top, bot;
            assign top[0] = la;
            assign bot[0] = lb;
            for (j = 0; j < 8; j = j + 1) begin : stage
                wire c = (i == 0) ? ch[j] : (ch[j] & ch[(j + i) % 8]);
                arb_stage u (.a(top[j]), .b(bot[j]), .c(c), .ya(top[j+1]), .yb(bot[j+1]));
            end
            arbiter arb (.a(top[8]), .b(bot[8]), .q(arb_q[i]), .qn(arb_qn[i]));
            puf_bit #(.INIT(KEY[i])) puf (.rst(rst), .q(key[i]));
        end
    endgenerate

    // ---- TRNG ------------------------------------------------------------
    trng_bit #(.RESOLVE(1'b1), .SEED(SEED)) trng (.clk(clk), .q(rnd));

    // ---- ring oscillator: 3 inverting stages, stepped unless ro_en ---------
    wire ro_run = ~rst;
    wire n0, n1, n2, ring_in;
    reg  step;
    assign ring_in = ro_en ? n2 : step;
    ro_stage #(.SIZE(1)) ro0 (.en(ro_run), .a(ring_in), .y(n0));
    ro_stage #(.SIZE(2)) ro1 (.en(ro_run), .a(n0),      .y(n1));
    ro_stage #(.SIZE(1)) ro2 (.en(ro_run), .a(n1),      .y(n2));
    always @(posedge clk) step <= rst ? 1'b0 : n2;
    assign ro_out = step;

    // ---- glitch canary, shield compare, sticky alarm ---------------------
    reg  t, armed, glitch;
    wire t_next = rst ? 1'b0 : ~t;
    wire canary_q, same;
    always @(posedge clk) t <= t_next;
    canary_ff canary (.d(t_next), .clk(clk), .q(canary_q));
    shield_cmp cmp (.a(canary_q), .b(t), .y(same));
    always @(posedge clk)
        if (rst) begin armed <= 1'b0; glitch <= 1'b0; end
        else     begin armed <= 1'b1; glitch <= ~same; end
    alarm al (.set(armed & (alarm_in | glitch)), .rst(rst), .q(alarm_q), .qn(alarm_qn));
    assign alarm_out = alarm_q;
endmodule
