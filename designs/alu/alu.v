// An 8-bit combinational unit that uses every cell of the library
// op selects the result: 00 a + b + cin, 01 a & b, 10 a ^ b, 11 !((a | b) & (!m | cin)).
// ABC picks the adder's and the flag's gates. The rest are instantiated: the result muxes
// (mux2i_2), the select driver (inv_8, into the 16 S pins of the first mux level), the second
// select (buf_4), the mask driver (inv_4), the masked term (o22ai_1), the result inverters (inv_2)
// and the halves of the zero flag (nand4_2).
module alu(
  input  [7:0] a,
  input  [7:0] b,
  input        cin,
  input  [1:0] op,
  input        m,
  output [7:0] y,
  output       cout,
  output       zero
);
  // Arithmetic and logic terms
  wire [7:0] sum, conj, diff;
  assign {cout, sum} = a + b + cin;
  assign conj = a & b;
  assign diff = a ^ b;

  // Select and mask drivers
  wire sel_n, op1_buf, m_n;
  sky130_fd_sc_hd__inv_8 select_driver (.A(op[0]), .Y(sel_n));
  sky130_fd_sc_hd__buf_4 second_driver (.A(op[1]), .X(op1_buf));
  sky130_fd_sc_hd__inv_4 mask_driver (.A(m), .Y(m_n));

  // Bit slices: the masked term, the two mux levels and the inverted result for the zero flag
  wire [7:0] masked, first_n, other_n, y_n;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      sky130_fd_sc_hd__o22ai_1 mask_term (.A1(a[i]), .A2(b[i]), .B1(m_n), .B2(cin), .Y(masked[i]));
      sky130_fd_sc_hd__mux2i_2 first (.A0(conj[i]), .A1(sum[i]), .S(sel_n), .Y(first_n[i]));
      sky130_fd_sc_hd__mux2i_2 other (.A0(masked[i]), .A1(diff[i]), .S(sel_n), .Y(other_n[i]));
      sky130_fd_sc_hd__mux2i_2 result (.A0(first_n[i]), .A1(other_n[i]), .S(op1_buf), .Y(y[i]));
      sky130_fd_sc_hd__inv_2 result_inverter (.A(y[i]), .Y(y_n[i]));
    end
  endgenerate

  // Zero flag from the two halves
  wire low_set, high_set;
  sky130_fd_sc_hd__nand4_2 low_half (.A(y_n[0]), .B(y_n[1]), .C(y_n[2]), .D(y_n[3]), .Y(low_set));
  sky130_fd_sc_hd__nand4_2 high_half (.A(y_n[4]), .B(y_n[5]), .C(y_n[6]), .D(y_n[7]), .Y(high_set));
  assign zero = ~(low_set | high_set);
endmodule
