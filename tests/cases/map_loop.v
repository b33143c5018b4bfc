// A set-reset latch of two NAND gates, a combinational loop
module map_loop (
    input  s_n,
    input  r_n,
    output q,
    output q_n
);
    assign q = ~(s_n & q_n);
    assign q_n = ~(r_n & q);
endmodule
