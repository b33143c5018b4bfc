// Two flip-flops, one plain and one with reset and enable, which the library can't map
module map_flipflop(input clk, rst, en, a, b, output reg q, output reg r);
  always @(posedge clk)
    q <= a ^ b;

  always @(posedge clk or posedge rst)
    if (rst)
      r <= 1'b0;
    else if (en)
      r <= a & b;
endmodule
