// A flip-flop and a NAND gate that both drive y, which Yosys's check refuses
module map_conflict(input clk, a, b, output y);
  reg q;
  always @(posedge clk) q <= a;
  assign y = q;
  assign y = ~(a & b);
endmodule
