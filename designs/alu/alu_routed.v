// Routed netlist of alu (6_final.v) from the flow scripts' sky130hd platform, written by `wuqrit route alu`
module alu (cin,
    cout,
    m,
    zero,
    a,
    b,
    op,
    y);
 input cin;
 output cout;
 input m;
 output zero;
 input [7:0] a;
 input [7:0] b;
 input [1:0] op;
 output [7:0] y;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire high_set;
 wire low_set;
 wire m_n;
 wire op1_buf;
 wire sel_n;
 wire [7:0] conj;
 wire [7:0] diff;
 wire [7:0] first_n;
 wire [7:0] masked;
 wire [7:0] other_n;
 wire [7:0] sum;
 wire [7:0] y_n;

 sky130_fd_sc_hd__inv_1 _050_ (.A(a[7]),
    .Y(_011_));
 sky130_fd_sc_hd__inv_1 _051_ (.A(b[7]),
    .Y(_012_));
 sky130_fd_sc_hd__inv_1 _052_ (.A(a[6]),
    .Y(_013_));
 sky130_fd_sc_hd__inv_1 _053_ (.A(b[6]),
    .Y(_014_));
 sky130_fd_sc_hd__inv_1 _054_ (.A(a[5]),
    .Y(_015_));
 sky130_fd_sc_hd__inv_1 _055_ (.A(b[5]),
    .Y(_016_));
 sky130_fd_sc_hd__inv_1 _056_ (.A(a[4]),
    .Y(_017_));
 sky130_fd_sc_hd__inv_1 _057_ (.A(b[4]),
    .Y(_018_));
 sky130_fd_sc_hd__inv_1 _058_ (.A(cin),
    .Y(_019_));
 sky130_fd_sc_hd__nand2_1 _059_ (.A(a[3]),
    .B(b[3]),
    .Y(_020_));
 sky130_fd_sc_hd__inv_1 _060_ (.A(_020_),
    .Y(conj[3]));
 sky130_fd_sc_hd__nor2_1 _061_ (.A(_011_),
    .B(_012_),
    .Y(conj[7]));
 sky130_fd_sc_hd__nor2_1 _062_ (.A(_013_),
    .B(_014_),
    .Y(conj[6]));
 sky130_fd_sc_hd__xnor2_1 _063_ (.A(a[6]),
    .B(b[6]),
    .Y(_021_));
 sky130_fd_sc_hd__inv_1 _064_ (.A(_021_),
    .Y(diff[6]));
 sky130_fd_sc_hd__nor2_1 _065_ (.A(_015_),
    .B(_016_),
    .Y(conj[5]));
 sky130_fd_sc_hd__nor2_1 _066_ (.A(_017_),
    .B(_018_),
    .Y(conj[4]));
 sky130_fd_sc_hd__nand2_1 _067_ (.A(a[2]),
    .B(b[2]),
    .Y(_022_));
 sky130_fd_sc_hd__inv_1 _068_ (.A(_022_),
    .Y(conj[2]));
 sky130_fd_sc_hd__nand2_1 _069_ (.A(a[1]),
    .B(b[1]),
    .Y(_023_));
 sky130_fd_sc_hd__inv_1 _070_ (.A(_023_),
    .Y(conj[1]));
 sky130_fd_sc_hd__nand2_1 _071_ (.A(a[0]),
    .B(b[0]),
    .Y(_024_));
 sky130_fd_sc_hd__inv_1 _072_ (.A(_024_),
    .Y(conj[0]));
 sky130_fd_sc_hd__xnor2_1 _073_ (.A(a[0]),
    .B(b[0]),
    .Y(_025_));
 sky130_fd_sc_hd__inv_1 _074_ (.A(_025_),
    .Y(diff[0]));
 sky130_fd_sc_hd__nor2_1 _075_ (.A(a[1]),
    .B(b[1]),
    .Y(_026_));
 sky130_fd_sc_hd__nor2_1 _076_ (.A(conj[1]),
    .B(_026_),
    .Y(diff[1]));
 sky130_fd_sc_hd__nor2_1 _077_ (.A(a[2]),
    .B(b[2]),
    .Y(_027_));
 sky130_fd_sc_hd__nor2_1 _078_ (.A(conj[2]),
    .B(_027_),
    .Y(diff[2]));
 sky130_fd_sc_hd__nor2_1 _079_ (.A(a[3]),
    .B(b[3]),
    .Y(_028_));
 sky130_fd_sc_hd__nor2_1 _080_ (.A(conj[3]),
    .B(_028_),
    .Y(diff[3]));
 sky130_fd_sc_hd__nor2_1 _081_ (.A(a[4]),
    .B(b[4]),
    .Y(_029_));
 sky130_fd_sc_hd__nor2_1 _082_ (.A(conj[4]),
    .B(_029_),
    .Y(diff[4]));
 sky130_fd_sc_hd__nor2_1 _083_ (.A(a[5]),
    .B(b[5]),
    .Y(_030_));
 sky130_fd_sc_hd__nor2_1 _084_ (.A(conj[5]),
    .B(_030_),
    .Y(diff[5]));
 sky130_fd_sc_hd__nor2_1 _085_ (.A(a[7]),
    .B(b[7]),
    .Y(_031_));
 sky130_fd_sc_hd__nor2_1 _086_ (.A(_019_),
    .B(_025_),
    .Y(_032_));
 sky130_fd_sc_hd__nand2_1 _087_ (.A(cin),
    .B(diff[0]),
    .Y(_033_));
 sky130_fd_sc_hd__nor2_1 _088_ (.A(conj[0]),
    .B(_032_),
    .Y(_034_));
 sky130_fd_sc_hd__nand2_1 _089_ (.A(_024_),
    .B(_033_),
    .Y(_035_));
 sky130_fd_sc_hd__nor3_1 _090_ (.A(conj[1]),
    .B(_026_),
    .C(_034_),
    .Y(_036_));
 sky130_fd_sc_hd__nand2_1 _091_ (.A(diff[1]),
    .B(_035_),
    .Y(_037_));
 sky130_fd_sc_hd__nor2_1 _092_ (.A(conj[1]),
    .B(_036_),
    .Y(_038_));
 sky130_fd_sc_hd__nand2_1 _093_ (.A(_023_),
    .B(_037_),
    .Y(_039_));
 sky130_fd_sc_hd__nor3_1 _094_ (.A(conj[2]),
    .B(_027_),
    .C(_038_),
    .Y(_040_));
 sky130_fd_sc_hd__nand2_1 _095_ (.A(diff[2]),
    .B(_039_),
    .Y(_041_));
 sky130_fd_sc_hd__nor2_1 _096_ (.A(conj[2]),
    .B(_040_),
    .Y(_042_));
 sky130_fd_sc_hd__nand2_1 _097_ (.A(_022_),
    .B(_041_),
    .Y(_043_));
 sky130_fd_sc_hd__nor3_1 _098_ (.A(conj[3]),
    .B(_028_),
    .C(_042_),
    .Y(_044_));
 sky130_fd_sc_hd__nand2_1 _099_ (.A(diff[3]),
    .B(_043_),
    .Y(_045_));
 sky130_fd_sc_hd__nor2_1 _100_ (.A(conj[3]),
    .B(_044_),
    .Y(_046_));
 sky130_fd_sc_hd__nand2_1 _101_ (.A(_020_),
    .B(_045_),
    .Y(_047_));
 sky130_fd_sc_hd__nor3_1 _102_ (.A(conj[4]),
    .B(_029_),
    .C(_046_),
    .Y(_048_));
 sky130_fd_sc_hd__nor2_1 _103_ (.A(conj[4]),
    .B(_048_),
    .Y(_049_));
 sky130_fd_sc_hd__nor3_1 _104_ (.A(conj[5]),
    .B(_030_),
    .C(_049_),
    .Y(_000_));
 sky130_fd_sc_hd__nor2_1 _105_ (.A(conj[5]),
    .B(_000_),
    .Y(_001_));
 sky130_fd_sc_hd__nor2_1 _106_ (.A(_021_),
    .B(_001_),
    .Y(_002_));
 sky130_fd_sc_hd__nor2_1 _107_ (.A(conj[6]),
    .B(_002_),
    .Y(_003_));
 sky130_fd_sc_hd__nor3_1 _108_ (.A(conj[7]),
    .B(conj[6]),
    .C(_002_),
    .Y(_004_));
 sky130_fd_sc_hd__nor2_1 _109_ (.A(_031_),
    .B(_004_),
    .Y(cout));
 sky130_fd_sc_hd__nor2_1 _110_ (.A(conj[7]),
    .B(_031_),
    .Y(diff[7]));
 sky130_fd_sc_hd__xnor2_1 _111_ (.A(_003_),
    .B(diff[7]),
    .Y(sum[7]));
 sky130_fd_sc_hd__nor3_1 _112_ (.A(diff[6]),
    .B(conj[5]),
    .C(_000_),
    .Y(_005_));
 sky130_fd_sc_hd__nor2_1 _113_ (.A(_002_),
    .B(_005_),
    .Y(sum[6]));
 sky130_fd_sc_hd__xnor2_1 _114_ (.A(diff[5]),
    .B(_049_),
    .Y(sum[5]));
 sky130_fd_sc_hd__nor2_1 _115_ (.A(diff[4]),
    .B(_047_),
    .Y(_006_));
 sky130_fd_sc_hd__nor2_1 _116_ (.A(_048_),
    .B(_006_),
    .Y(sum[4]));
 sky130_fd_sc_hd__nor2_1 _117_ (.A(diff[3]),
    .B(_043_),
    .Y(_007_));
 sky130_fd_sc_hd__nor2_1 _118_ (.A(_044_),
    .B(_007_),
    .Y(sum[3]));
 sky130_fd_sc_hd__nor2_1 _119_ (.A(diff[2]),
    .B(_039_),
    .Y(_008_));
 sky130_fd_sc_hd__nor2_1 _120_ (.A(_040_),
    .B(_008_),
    .Y(sum[2]));
 sky130_fd_sc_hd__nor2_1 _121_ (.A(diff[1]),
    .B(_035_),
    .Y(_009_));
 sky130_fd_sc_hd__nor2_1 _122_ (.A(_036_),
    .B(_009_),
    .Y(sum[1]));
 sky130_fd_sc_hd__nor2_1 _123_ (.A(cin),
    .B(diff[0]),
    .Y(_010_));
 sky130_fd_sc_hd__nor2_1 _124_ (.A(_032_),
    .B(_010_),
    .Y(sum[0]));
 sky130_fd_sc_hd__nor2_1 _125_ (.A(low_set),
    .B(high_set),
    .Y(zero));
 sky130_fd_sc_hd__nand4_2 high_half (.A(y_n[4]),
    .B(y_n[5]),
    .C(y_n[6]),
    .D(y_n[7]),
    .Y(high_set));
 sky130_fd_sc_hd__nand4_2 low_half (.A(y_n[0]),
    .B(y_n[1]),
    .C(y_n[2]),
    .D(y_n[3]),
    .Y(low_set));
 sky130_fd_sc_hd__inv_4 mask_driver (.A(m),
    .Y(m_n));
 sky130_fd_sc_hd__buf_4 second_driver (.A(op[1]),
    .X(op1_buf));
 sky130_fd_sc_hd__inv_8 select_driver (.A(op[0]),
    .Y(sel_n));
 sky130_fd_sc_hd__mux2i_2 slice_0__first (.A0(conj[0]),
    .A1(sum[0]),
    .S(sel_n),
    .Y(first_n[0]));
 sky130_fd_sc_hd__o22ai_1 slice_0__mask_term (.A1(a[0]),
    .A2(b[0]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[0]));
 sky130_fd_sc_hd__mux2i_2 slice_0__other (.A0(masked[0]),
    .A1(diff[0]),
    .S(sel_n),
    .Y(other_n[0]));
 sky130_fd_sc_hd__mux2i_2 slice_0__result (.A0(first_n[0]),
    .A1(other_n[0]),
    .S(op1_buf),
    .Y(y[0]));
 sky130_fd_sc_hd__inv_2 slice_0__result_inverter (.A(y[0]),
    .Y(y_n[0]));
 sky130_fd_sc_hd__mux2i_2 slice_1__first (.A0(conj[1]),
    .A1(sum[1]),
    .S(sel_n),
    .Y(first_n[1]));
 sky130_fd_sc_hd__o22ai_1 slice_1__mask_term (.A1(a[1]),
    .A2(b[1]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[1]));
 sky130_fd_sc_hd__mux2i_2 slice_1__other (.A0(masked[1]),
    .A1(diff[1]),
    .S(sel_n),
    .Y(other_n[1]));
 sky130_fd_sc_hd__mux2i_2 slice_1__result (.A0(first_n[1]),
    .A1(other_n[1]),
    .S(op1_buf),
    .Y(y[1]));
 sky130_fd_sc_hd__inv_2 slice_1__result_inverter (.A(y[1]),
    .Y(y_n[1]));
 sky130_fd_sc_hd__mux2i_2 slice_2__first (.A0(conj[2]),
    .A1(sum[2]),
    .S(sel_n),
    .Y(first_n[2]));
 sky130_fd_sc_hd__o22ai_1 slice_2__mask_term (.A1(a[2]),
    .A2(b[2]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[2]));
 sky130_fd_sc_hd__mux2i_2 slice_2__other (.A0(masked[2]),
    .A1(diff[2]),
    .S(sel_n),
    .Y(other_n[2]));
 sky130_fd_sc_hd__mux2i_2 slice_2__result (.A0(first_n[2]),
    .A1(other_n[2]),
    .S(op1_buf),
    .Y(y[2]));
 sky130_fd_sc_hd__inv_2 slice_2__result_inverter (.A(y[2]),
    .Y(y_n[2]));
 sky130_fd_sc_hd__mux2i_2 slice_3__first (.A0(conj[3]),
    .A1(sum[3]),
    .S(sel_n),
    .Y(first_n[3]));
 sky130_fd_sc_hd__o22ai_1 slice_3__mask_term (.A1(a[3]),
    .A2(b[3]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[3]));
 sky130_fd_sc_hd__mux2i_2 slice_3__other (.A0(masked[3]),
    .A1(diff[3]),
    .S(sel_n),
    .Y(other_n[3]));
 sky130_fd_sc_hd__mux2i_2 slice_3__result (.A0(first_n[3]),
    .A1(other_n[3]),
    .S(op1_buf),
    .Y(y[3]));
 sky130_fd_sc_hd__inv_2 slice_3__result_inverter (.A(y[3]),
    .Y(y_n[3]));
 sky130_fd_sc_hd__mux2i_2 slice_4__first (.A0(conj[4]),
    .A1(sum[4]),
    .S(sel_n),
    .Y(first_n[4]));
 sky130_fd_sc_hd__o22ai_1 slice_4__mask_term (.A1(a[4]),
    .A2(b[4]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[4]));
 sky130_fd_sc_hd__mux2i_2 slice_4__other (.A0(masked[4]),
    .A1(diff[4]),
    .S(sel_n),
    .Y(other_n[4]));
 sky130_fd_sc_hd__mux2i_2 slice_4__result (.A0(first_n[4]),
    .A1(other_n[4]),
    .S(op1_buf),
    .Y(y[4]));
 sky130_fd_sc_hd__inv_2 slice_4__result_inverter (.A(y[4]),
    .Y(y_n[4]));
 sky130_fd_sc_hd__mux2i_2 slice_5__first (.A0(conj[5]),
    .A1(sum[5]),
    .S(sel_n),
    .Y(first_n[5]));
 sky130_fd_sc_hd__o22ai_1 slice_5__mask_term (.A1(a[5]),
    .A2(b[5]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[5]));
 sky130_fd_sc_hd__mux2i_2 slice_5__other (.A0(masked[5]),
    .A1(diff[5]),
    .S(sel_n),
    .Y(other_n[5]));
 sky130_fd_sc_hd__mux2i_2 slice_5__result (.A0(first_n[5]),
    .A1(other_n[5]),
    .S(op1_buf),
    .Y(y[5]));
 sky130_fd_sc_hd__inv_2 slice_5__result_inverter (.A(y[5]),
    .Y(y_n[5]));
 sky130_fd_sc_hd__mux2i_2 slice_6__first (.A0(conj[6]),
    .A1(sum[6]),
    .S(sel_n),
    .Y(first_n[6]));
 sky130_fd_sc_hd__o22ai_1 slice_6__mask_term (.A1(a[6]),
    .A2(b[6]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[6]));
 sky130_fd_sc_hd__mux2i_2 slice_6__other (.A0(masked[6]),
    .A1(diff[6]),
    .S(sel_n),
    .Y(other_n[6]));
 sky130_fd_sc_hd__mux2i_2 slice_6__result (.A0(first_n[6]),
    .A1(other_n[6]),
    .S(op1_buf),
    .Y(y[6]));
 sky130_fd_sc_hd__inv_2 slice_6__result_inverter (.A(y[6]),
    .Y(y_n[6]));
 sky130_fd_sc_hd__mux2i_2 slice_7__first (.A0(conj[7]),
    .A1(sum[7]),
    .S(sel_n),
    .Y(first_n[7]));
 sky130_fd_sc_hd__o22ai_1 slice_7__mask_term (.A1(a[7]),
    .A2(b[7]),
    .B1(m_n),
    .B2(cin),
    .Y(masked[7]));
 sky130_fd_sc_hd__mux2i_2 slice_7__other (.A0(masked[7]),
    .A1(diff[7]),
    .S(sel_n),
    .Y(other_n[7]));
 sky130_fd_sc_hd__mux2i_2 slice_7__result (.A0(first_n[7]),
    .A1(other_n[7]),
    .S(op1_buf),
    .Y(y[7]));
 sky130_fd_sc_hd__inv_2 slice_7__result_inverter (.A(y[7]),
    .Y(y_n[7]));
endmodule
