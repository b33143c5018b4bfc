// Routed netlist of b02 (6_final.v) from the flow scripts' sky130hd platform, written by `wuqrit route b02`
module b02 (linea,
    u_next,
    stato,
    stato_next);
 input linea;
 output u_next;
 input [2:0] stato;
 output [2:0] stato_next;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;

 sky130_fd_sc_hd__inv_1 _17_ (.A(stato[2]),
    .Y(_16_));
 sky130_fd_sc_hd__inv_1 _18_ (.A(linea),
    .Y(_00_));
 sky130_fd_sc_hd__inv_1 _19_ (.A(stato[1]),
    .Y(_01_));
 sky130_fd_sc_hd__inv_1 _20_ (.A(stato[0]),
    .Y(_02_));
 sky130_fd_sc_hd__nor2_1 _21_ (.A(stato[2]),
    .B(linea),
    .Y(_03_));
 sky130_fd_sc_hd__nor2_1 _22_ (.A(_01_),
    .B(_03_),
    .Y(_04_));
 sky130_fd_sc_hd__nor2_1 _23_ (.A(stato[2]),
    .B(_00_),
    .Y(_05_));
 sky130_fd_sc_hd__nor2_1 _24_ (.A(_02_),
    .B(_05_),
    .Y(_06_));
 sky130_fd_sc_hd__nor2_1 _25_ (.A(_04_),
    .B(_06_),
    .Y(stato_next[0]));
 sky130_fd_sc_hd__nor3_1 _26_ (.A(_16_),
    .B(stato[1]),
    .C(stato[0]),
    .Y(u_next));
 sky130_fd_sc_hd__nand2_1 _27_ (.A(stato[1]),
    .B(stato[0]),
    .Y(_07_));
 sky130_fd_sc_hd__inv_1 _28_ (.A(_07_),
    .Y(_08_));
 sky130_fd_sc_hd__o22ai_1 _29_ (.A1(stato[2]),
    .A2(linea),
    .B1(stato[1]),
    .B2(stato[0]),
    .Y(_09_));
 sky130_fd_sc_hd__nand2_1 _30_ (.A(_07_),
    .B(_09_),
    .Y(_10_));
 sky130_fd_sc_hd__inv_1 _31_ (.A(_10_),
    .Y(_11_));
 sky130_fd_sc_hd__nor2_1 _32_ (.A(linea),
    .B(stato[0]),
    .Y(_12_));
 sky130_fd_sc_hd__nor3_1 _33_ (.A(_16_),
    .B(_01_),
    .C(_12_),
    .Y(_13_));
 sky130_fd_sc_hd__nor2_1 _34_ (.A(_11_),
    .B(_13_),
    .Y(stato_next[2]));
 sky130_fd_sc_hd__nor2_1 _35_ (.A(stato[2]),
    .B(_01_),
    .Y(_14_));
 sky130_fd_sc_hd__nor2_1 _36_ (.A(_06_),
    .B(_14_),
    .Y(_15_));
 sky130_fd_sc_hd__nor2_1 _37_ (.A(_08_),
    .B(_15_),
    .Y(stato_next[1]));
endmodule
