// flow/tb_celab_cr8x8.v -- RTL (celab_cr8x8) against gate level
// (celab_cr8x8_gl, Yosys netlist) on the same stimulus, cycle by cycle.
// Compares every output once a clock, 2 ns after the falling edge (the TRNG
// resolves at the falling edge), from the first reset cycle on; any
// difference (including X against 0/1) is a mismatch, with one exception:
// a resp bit the RTL gives as x (an arbiter tie, mode 1: zero-delay
// simulation cannot order two edges of the same instant, and the GL result
// then depends on the simulator's event order) is not compared; it is
// counted (tiebits) and the other bits and outputs are still compared.
// Also checks the RTL against the block's defined function:
//   mode 0: resp[i] = ~parity(stage controls of chain i) ^ KEY[i]
//   mode 1: resp = x (every arbiter sees a tie)
// Sequences: reset, 256 challenges in mode 0, 256 in mode 1, reset in the
// middle of an evaluation, alarm_in during reset (ignored), alarm_in after
// reset (sticky, locks resp/valid/start), reset clears it, an evaluation again.
// ro_en stays 0: a free ring cannot run in a zero-delay simulator.
// Last line: "RESULT pass|fail cycles=<n> mismatches=<n> funcerrors=<n>".
`timescale 1ns/10ps
module tb;
    localparam [7:0] KEY  = 8'b1011_0100;
    reg clk = 0, rst = 0, start = 0, mode = 0, ro_en = 0, alarm_in = 0;
    reg [7:0] chal = 0;
    wire [7:0] resp_r, resp_g;
    wire valid_r, busy_r, alarm_r, rnd_r, ro_r;
    wire valid_g, busy_g, alarm_g, rnd_g, ro_g;
    integer cycles = 0, mism = 0, ferr = 0, comparing = 0, tiebits = 0, c, k, b;
    reg [12:0] care; reg diff;

    celab_cr8x8 rtl (.clk(clk), .rst(rst), .start(start), .mode(mode), .ro_en(ro_en),
        .alarm_in(alarm_in), .chal(chal), .resp(resp_r), .valid(valid_r), .busy(busy_r),
        .alarm_out(alarm_r), .rnd(rnd_r), .ro_out(ro_r));
    celab_cr8x8_gl gl (.clk(clk), .rst(rst), .start(start), .mode(mode), .ro_en(ro_en),
        .alarm_in(alarm_in), .chal(chal), .resp(resp_g), .valid(valid_g), .busy(busy_g),
        .alarm_out(alarm_g), .rnd(rnd_g), .ro_out(ro_g));

    wire [12:0] out_r = {resp_r, valid_r, busy_r, alarm_r, rnd_r, ro_r};
    wire [12:0] out_g = {resp_g, valid_g, busy_g, alarm_g, rnd_g, ro_g};

    always #5 clk = ~clk;
    always @(negedge clk) begin
        #2;
        if (comparing) begin
            cycles = cycles + 1;
            care = {13{1'b1}};
            for (b = 0; b < 8; b = b + 1)
                if (resp_r[b] === 1'bx) begin care[5 + b] = 1'b0; tiebits = tiebits + 1; end
            diff = 0;
            for (b = 0; b < 13; b = b + 1) if (care[b] && out_r[b] !== out_g[b]) diff = 1;
            if (diff) begin
                mism = mism + 1;
                if (mism <= 10)
                    $display("MISMATCH cycle %0d t=%0t chal=%02h mode=%b rst=%b: rtl %b gl %b",
                             cycles, $time, chal, mode, rst, out_r, out_g);
            end
        end
    end

    // expected response of the RTL (the block's defined function)
    function [7:0] expect_resp(input [7:0] ch, input m);
        integer i, j; reg p;
        begin
            for (i = 0; i < 8; i = i + 1) begin
                p = 0;
                for (j = 0; j < 8; j = j + 1)
                    p = p ^ ((i == 0) ? ch[j] : (ch[j] & ch[(j + i) % 8]));
                expect_resp[i] = m ? 1'bx : (~p ^ KEY[i]);
            end
        end
    endfunction

    task tick(input integer n); begin repeat (n) @(negedge clk); end endtask
    task eval(input [7:0] ch, input m, input integer check);
        begin
            chal = ch; mode = m; start = 1; tick(1); start = 0;
            tick(5);
            if (check && (valid_r !== 1'b1 || resp_r !== expect_resp(ch, m))) begin
                ferr = ferr + 1;
                if (ferr <= 10) $display("FUNC chal=%02h mode=%b resp=%b expected=%b valid=%b",
                                         ch, m, resp_r, expect_resp(ch, m), valid_r);
            end
        end
    endtask

    initial begin
        @(negedge clk); rst = 1; @(posedge clk); #1 comparing = 1;
        tick(3); rst = 0; tick(2);
        for (c = 0; c < 256; c = c + 1) eval(c, 0, 1);
        for (c = 0; c < 256; c = c + 1) eval(c, 1, 1);
        // reset in the middle of an evaluation, then evaluate again
        chal = 8'hA5; mode = 0; start = 1; tick(1); start = 0; tick(2);
        rst = 1; tick(2); rst = 0; tick(2);
        if (valid_r !== 1'b0 || resp_r !== 8'h00) begin ferr = ferr + 1; $display("FUNC reset did not clear"); end
        eval(8'h5A, 0, 1);
        // alarm_in during reset is ignored (not armed)
        rst = 1; alarm_in = 1; tick(2); alarm_in = 0; tick(1); rst = 0; tick(2);
        if (alarm_r !== 1'b0) begin ferr = ferr + 1; $display("FUNC alarm set during reset"); end
        eval(8'h3C, 1, 1);
        // alarm_in pulse: sticky, locks the block
        alarm_in = 1; tick(1); alarm_in = 0; tick(3);
        if (alarm_r !== 1'b1 || valid_r !== 1'b0 || resp_r !== 8'h00) begin
            ferr = ferr + 1; $display("FUNC alarm not sticky/locking"); end
        chal = 8'hFF; start = 1; tick(1); start = 0; tick(6);
        if (busy_r !== 1'b0 || valid_r !== 1'b0) begin ferr = ferr + 1; $display("FUNC start accepted under alarm"); end
        // reset clears the alarm
        rst = 1; tick(2); rst = 0; tick(2);
        if (alarm_r !== 1'b0) begin ferr = ferr + 1; $display("FUNC reset did not clear alarm"); end
        for (k = 0; k < 8; k = k + 1) eval(8'h01 << k, k[0], 1);
        tick(4);
        $display("RESULT %s cycles=%0d mismatches=%0d funcerrors=%0d tiebits=%0d",
                 (mism == 0 && ferr == 0) ? "pass" : "fail", cycles, mism, ferr, tiebits);
        $finish;
    end
endmodule
