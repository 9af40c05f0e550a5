// tests/cases/synth/plain.v -- an ordinary design for tests/lib.test: a
// 4-bit counter in plain D flops, a transparent latch bank, and NAND/XNOR
// logic. Synthesised against the kit and lab Liberty, it must use no lab cell
// that carries dont_use (flops, latches, PUF/TRNG/ring-oscillator stages).
module plain (input clk, input en, input [3:0] d, input [3:0] a, input [3:0] b,
              output reg [3:0] cnt, output reg [3:0] lat, output [3:0] y, output eq);
  always @(posedge clk) cnt <= cnt + {3'b000, en};
  always @* if (en) lat = d;
  assign y  = ~(a & b);
  assign eq = ~^(a ^ b);
endmodule
