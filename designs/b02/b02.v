// Next-state and output logic of the ITC'99 b02 state machine, written from the benchmark's state table
// The state register is cut: the present state stato and the input linea come in, and the next state
// and the next u go out. States A to G are codes 0 to 6; the unused code 7 goes to A with u = 0.
module b02(
  input  [2:0] stato,
  input        linea,
  output reg [2:0] stato_next,
  output       u_next
);
  localparam A = 3'd0, B = 3'd1, C = 3'd2, D = 3'd3, E = 3'd4, F = 3'd5, G = 3'd6;

  // Next state
  always @* begin
    case (stato)
      A: stato_next = B;
      B: stato_next = linea ? F : C;
      C: stato_next = linea ? G : D;
      D: stato_next = E;
      E: stato_next = B;
      F: stato_next = G;
      G: stato_next = linea ? A : E;
      default: stato_next = A;
    endcase
  end

  // Next output
  assign u_next = stato == E;
endmodule
