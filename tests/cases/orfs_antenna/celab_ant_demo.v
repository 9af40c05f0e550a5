// tests/cases/orfs_antenna/celab_ant_demo.v -- a design of its own whose
// nets break the antenna rules, for tests/orfs_antenna.test: four input
// ports d[3:0] on the die's west edge, each driving only the D pin of a
// flop (kit ANTENNAGATEAREA 0.1092 um2, the smallest of a cell the flow maps
// to) that sits at the east edge beside its output, clock and reset pins
// (pins.tcl).  Each d net is a Metal3 wire across the die with nothing but
// that gate on it, so global routing reports an antenna violation per net
// and OpenROAD's repair_antennas must insert a diode.
module celab_ant_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d,
    output wire [3:0] q
);
    reg [3:0] r;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) r <= 4'd0;
        else        r <= d;
    assign q = r;
endmodule
