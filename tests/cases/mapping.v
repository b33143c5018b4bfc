// A small combinational case that Yosys maps onto each written Liberty file
module mapping(input a, b, c, d, s, output y, z, w);
  wire same = ~(a ^ b);
  wire picked = s ? c : d;
  wire aoi = ~((a & b) | c);
  wire nor3 = ~(a | c | d);
  wire nand4 = ~(a & b & c & d);

  assign y = same & picked;
  assign z = aoi ^ (nor3 | (nand4 & s));
  assign w = ~(~d);
endmodule
