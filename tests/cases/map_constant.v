// Outputs held at constants and one left undriven, which need tie cells
module map_constant(input a, b, output y, output [1:0] k, output u);
  assign y = ~(a & b);
  assign k = 2'b10;
endmodule
