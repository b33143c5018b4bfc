// A flip-flop, a latch, a constant and wired ports in one design
module map_everything(input clk, g, a, b, output reg q, output reg l, output k, y, z, w);
  always @(posedge clk)
    q <= a ^ b;

  always @*
    if (g)
      l = a | b;

  assign k = 1'b1;
  assign y = b;
  assign z = ~(a & b);
  assign w = z;
endmodule
