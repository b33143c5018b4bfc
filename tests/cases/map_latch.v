// A transparent latch, which the library can't map
module map_latch(input g, a, b, output reg q);
  always @*
    if (g)
      q = a & b;
endmodule
