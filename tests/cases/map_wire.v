// An output wired to an input and an output wired to another output, which need buffers
module map_wire(input a, b, output y, z, w);
  assign y = a;
  assign z = ~(a | b);
  assign w = z;
endmodule
