// A 4-bit magnitude comparator: lt, eq and gt of unsigned a against b
module cmp4 (
    input  [3:0] a,
    input  [3:0] b,
    output       lt,
    output       eq,
    output       gt
);
    assign lt = a < b;
    assign eq = a == b;
    assign gt = a > b;
endmodule
