// Parasitics of b02 from OpenRCX (6_final.spef) from the flow scripts' sky130hd platform, written by `wuqrit route b02`
*SPEF "ieee 1481-1999"
*DESIGN "b02"
*DATE "11:08:26 Monday December 21, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _00_
*2 _01_
*3 _02_
*4 _03_
*5 _04_
*6 _05_
*7 _06_
*8 _07_
*9 _08_
*10 _09_
*11 _10_
*12 _11_
*13 _12_
*14 _13_
*15 _14_
*16 _15_
*17 _16_
*18 linea
*19 stato[0]
*20 stato[1]
*21 stato[2]
*22 stato_next[0]
*23 stato_next[1]
*24 stato_next[2]
*25 u_next
*26 _17_
*27 _18_
*28 _19_
*29 _20_
*30 _21_
*31 _22_
*32 _23_
*33 _24_
*34 _25_
*35 _26_
*36 _27_
*37 _28_
*38 _29_
*39 _30_
*40 _31_
*41 _32_
*42 _33_
*43 _34_
*44 _35_
*45 _36_
*46 _37_
*47 TAP_TAPCELL_ROW_0_0
*48 TAP_TAPCELL_ROW_0_1
*49 TAP_TAPCELL_ROW_1_2
*50 TAP_TAPCELL_ROW_2_3
*51 TAP_TAPCELL_ROW_3_4
*52 TAP_TAPCELL_ROW_4_5
*53 TAP_TAPCELL_ROW_5_6
*54 TAP_TAPCELL_ROW_6_7
*55 TAP_TAPCELL_ROW_7_8
*56 TAP_TAPCELL_ROW_8_9
*57 TAP_TAPCELL_ROW_9_10
*58 TAP_TAPCELL_ROW_10_11
*59 TAP_TAPCELL_ROW_11_12
*60 TAP_TAPCELL_ROW_12_13
*61 TAP_TAPCELL_ROW_13_14
*62 TAP_TAPCELL_ROW_13_15
*63 FILLER_0_0
*64 FILLER_0_8
*65 FILLER_0_16
*66 FILLER_0_24
*67 FILLER_0_28
*68 FILLER_0_31
*69 FILLER_0_39
*70 FILLER_0_47
*71 FILLER_0_55
*72 FILLER_0_59
*73 FILLER_0_61
*74 FILLER_0_69
*75 FILLER_0_77
*76 FILLER_0_85
*77 FILLER_1_0
*78 FILLER_1_8
*79 FILLER_1_16
*80 FILLER_1_24
*81 FILLER_1_32
*82 FILLER_1_40
*83 FILLER_1_48
*84 FILLER_1_56
*85 FILLER_1_61
*86 FILLER_1_69
*87 FILLER_1_77
*88 FILLER_1_85
*89 FILLER_2_0
*90 FILLER_2_8
*91 FILLER_2_16
*92 FILLER_2_24
*93 FILLER_2_28
*94 FILLER_2_31
*95 FILLER_2_39
*96 FILLER_2_47
*97 FILLER_2_55
*98 FILLER_2_63
*99 FILLER_2_71
*100 FILLER_2_79
*101 FILLER_2_83
*102 FILLER_2_85
*103 FILLER_3_0
*104 FILLER_3_8
*105 FILLER_3_16
*106 FILLER_3_24
*107 FILLER_3_32
*108 FILLER_3_40
*109 FILLER_3_48
*110 FILLER_3_56
*111 FILLER_3_61
*112 FILLER_3_69
*113 FILLER_3_77
*114 FILLER_3_85
*115 FILLER_4_0
*116 FILLER_4_8
*117 FILLER_4_16
*118 FILLER_4_24
*119 FILLER_4_28
*120 FILLER_4_31
*121 FILLER_4_39
*122 FILLER_4_47
*123 FILLER_4_55
*124 FILLER_4_63
*125 FILLER_4_71
*126 FILLER_4_79
*127 FILLER_4_83
*128 FILLER_4_85
*129 FILLER_5_0
*130 FILLER_5_8
*131 FILLER_5_16
*132 FILLER_5_24
*133 FILLER_5_32
*134 FILLER_5_40
*135 FILLER_5_48
*136 FILLER_5_56
*137 FILLER_5_61
*138 FILLER_5_63
*139 FILLER_5_79
*140 FILLER_5_83
*141 FILLER_5_85
*142 FILLER_6_0
*143 FILLER_6_8
*144 FILLER_6_16
*145 FILLER_6_24
*146 FILLER_6_28
*147 FILLER_6_31
*148 FILLER_6_39
*149 FILLER_6_47
*150 FILLER_6_51
*151 FILLER_6_62
*152 FILLER_6_64
*153 FILLER_6_84
*154 FILLER_7_0
*155 FILLER_7_8
*156 FILLER_7_16
*157 FILLER_7_24
*158 FILLER_7_32
*159 FILLER_7_40
*160 FILLER_7_48
*161 FILLER_7_52
*162 FILLER_7_61
*163 FILLER_7_65
*164 FILLER_7_79
*165 FILLER_7_84
*166 FILLER_8_0
*167 FILLER_8_8
*168 FILLER_8_16
*169 FILLER_8_24
*170 FILLER_8_28
*171 FILLER_8_31
*172 FILLER_8_39
*173 FILLER_8_47
*174 FILLER_8_55
*175 FILLER_8_63
*176 FILLER_8_71
*177 FILLER_8_79
*178 FILLER_8_83
*179 FILLER_8_85
*180 FILLER_9_0
*181 FILLER_9_8
*182 FILLER_9_16
*183 FILLER_9_24
*184 FILLER_9_32
*185 FILLER_9_40
*186 FILLER_9_48
*187 FILLER_9_56
*188 FILLER_9_61
*189 FILLER_9_69
*190 FILLER_9_77
*191 FILLER_9_85
*192 FILLER_10_0
*193 FILLER_10_8
*194 FILLER_10_16
*195 FILLER_10_24
*196 FILLER_10_28
*197 FILLER_10_31
*198 FILLER_10_39
*199 FILLER_10_47
*200 FILLER_10_55
*201 FILLER_10_63
*202 FILLER_10_71
*203 FILLER_10_79
*204 FILLER_10_83
*205 FILLER_10_85
*206 FILLER_11_0
*207 FILLER_11_8
*208 FILLER_11_16
*209 FILLER_11_24
*210 FILLER_11_32
*211 FILLER_11_40
*212 FILLER_11_48
*213 FILLER_11_56
*214 FILLER_11_61
*215 FILLER_11_69
*216 FILLER_11_77
*217 FILLER_11_85
*218 FILLER_12_0
*219 FILLER_12_8
*220 FILLER_12_16
*221 FILLER_12_24
*222 FILLER_12_28
*223 FILLER_12_31
*224 FILLER_12_39
*225 FILLER_12_47
*226 FILLER_12_55
*227 FILLER_12_63
*228 FILLER_12_71
*229 FILLER_12_79
*230 FILLER_12_83
*231 FILLER_12_85
*232 FILLER_13_0
*233 FILLER_13_8
*234 FILLER_13_16
*235 FILLER_13_24
*236 FILLER_13_28
*237 FILLER_13_31
*238 FILLER_13_39
*239 FILLER_13_47
*240 FILLER_13_55
*241 FILLER_13_59
*242 FILLER_13_61
*243 FILLER_13_69
*244 FILLER_13_77
*245 FILLER_13_85

*PORTS
linea I
stato[0] I
stato[1] I
stato[2] I
stato_next[0] O
stato_next[1] O
stato_next[2] O
u_next O

*D_NET *1 0.000202242
*CONN
*I *32:B I *D sky130_fd_sc_hd__nor2_1
*I *27:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *32:B 8.4708e-06
2 *27:Y 8.4708e-06
3 *32:B *18:30 8.94761e-05
4 *32:B *21:24 9.58242e-05
*RES
1 *27:Y *32:B 19.499 
*END

*D_NET *2 0.00162118
*CONN
*I *42:B I *D sky130_fd_sc_hd__nor3_1
*I *31:A I *D sky130_fd_sc_hd__nor2_1
*I *44:B I *D sky130_fd_sc_hd__nor2_1
*I *28:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *42:B 0.000249991
2 *31:A 0
3 *44:B 8.83916e-05
4 *28:Y 0
5 *2:8 0.000236192
6 *2:4 0.000397791
7 *42:B *28:A 4.69048e-05
8 *42:B *36:B 0.000113968
9 *42:B *20:32 4.76312e-05
10 *44:B *28:A 0
11 *44:B *34:A 9.28925e-05
12 *44:B *34:B 2.15241e-05
13 *44:B *7:6 0.000260268
14 *2:8 *28:A 2.09761e-05
15 *2:8 *34:A 0
16 *2:8 *7:6 4.46537e-05
*RES
1 *28:Y *2:4 9.24915 
2 *2:4 *2:8 4.20775 
3 *2:8 *44:B 13.3484 
4 *2:8 *31:A 9.24915 
5 *2:4 *42:B 15.2413 
*END

*D_NET *3 0.000433122
*CONN
*I *33:A I *D sky130_fd_sc_hd__nor2_1
*I *29:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *33:A 0.00012852
2 *29:Y 0.00012852
3 *33:A *33:B 4.90264e-05
4 *33:A *19:28 1.79807e-05
5 *33:A *19:44 1.32509e-05
6 *33:A *21:35 9.58242e-05
*RES
1 *29:Y *33:A 30.7462 
*END

*D_NET *4 0.00043684
*CONN
*I *31:B I *D sky130_fd_sc_hd__nor2_1
*I *30:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *31:B 0.000141954
2 *30:Y 0.000141954
3 *31:B *21:9 9.89388e-06
4 *31:B *21:15 0.000127535
5 *31:B *21:24 1.55025e-05
*RES
1 *30:Y *31:B 30.4689 
*END

*D_NET *5 0.000374229
*CONN
*I *34:A I *D sky130_fd_sc_hd__nor2_1
*I *31:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *34:A 0.000118995
2 *31:Y 0.000118995
3 *34:A *34:B 1.67784e-05
4 *34:A *45:B 2.65667e-05
5 *44:B *34:A 9.28925e-05
6 *2:8 *34:A 0
*RES
1 *31:Y *34:A 22.0188 
*END

*D_NET *6 0.000244558
*CONN
*I *33:B I *D sky130_fd_sc_hd__nor2_1
*I *32:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *33:B 9.7766e-05
2 *32:Y 9.7766e-05
3 *33:A *33:B 4.90264e-05
*RES
1 *32:Y *33:B 29.7455 
*END

*D_NET *7 0.00219943
*CONN
*I *45:A I *D sky130_fd_sc_hd__nor2_1
*I *34:B I *D sky130_fd_sc_hd__nor2_1
*I *33:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *45:A 0.000213729
2 *34:B 0.00015089
3 *33:Y 0.000424821
4 *7:6 0.00078944
5 *34:B *45:B 3.62662e-06
6 *45:A *45:B 6.52182e-05
7 *45:A *21:9 1.06441e-05
8 *45:A *21:15 2.22342e-05
9 *7:6 *28:A 0.000175603
10 *34:A *34:B 1.67784e-05
11 *44:B *34:B 2.15241e-05
12 *44:B *7:6 0.000260268
13 *2:8 *7:6 4.46537e-05
*RES
1 *33:Y *7:6 16.6278 
2 *7:6 *34:B 12.0704 
3 *7:6 *45:A 22.9879 
*END

*D_NET *8 0.000528474
*CONN
*I *39:A I *D sky130_fd_sc_hd__nand2_1
*I *37:A I *D sky130_fd_sc_hd__inv_1
*I *36:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 *39:A 9.83586e-05
2 *37:A 0.000106156
3 *36:Y 0
4 *8:4 0.000204515
5 *37:A *36:A 0
6 *37:A *46:A 5.19047e-05
7 *39:A *36:A 2.5087e-05
8 *39:A *40:A 4.24529e-05
*RES
1 *36:Y *8:4 9.24915 
2 *8:4 *37:A 12.0764 
3 *8:4 *39:A 12.2151 
*END

*D_NET *9 0.000587478
*CONN
*I *46:A I *D sky130_fd_sc_hd__nor2_1
*I *37:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *46:A 0.000260388
2 *37:Y 0.000260388
3 *46:A *46:B 1.47978e-05
4 *37:A *46:A 5.19047e-05
*RES
1 *37:Y *46:A 24.5145 
*END

*D_NET *10 0.000248652
*CONN
*I *39:B I *D sky130_fd_sc_hd__nand2_1
*I *38:Y O *D sky130_fd_sc_hd__o22ai_1
*CAP
1 *39:B 9.37034e-05
2 *38:Y 9.37034e-05
3 *39:B *36:A 0
4 *39:B *36:B 6.12448e-05
*RES
1 *38:Y *39:B 30.1608 
*END

*D_NET *11 0.000256082
*CONN
*I *40:A I *D sky130_fd_sc_hd__inv_1
*I *39:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 *40:A 4.10323e-05
2 *39:Y 4.10323e-05
3 *40:A *36:A 0.000131565
4 *40:A *43:A 0
5 *39:A *40:A 4.24529e-05
*RES
1 *39:Y *40:A 20.7348 
*END

*D_NET *12 0.000449333
*CONN
*I *43:A I *D sky130_fd_sc_hd__nor2_1
*I *40:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *43:A 0.000152307
2 *40:Y 0.000152307
3 *43:A *36:A 0.00014472
4 *40:A *43:A 0
*RES
1 *40:Y *43:A 22.2961 
*END

*D_NET *13 0.000571645
*CONN
*I *42:C I *D sky130_fd_sc_hd__nor3_1
*I *41:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *42:C 0.000156435
2 *41:Y 0.000156435
3 *42:C *35:C 0
4 *42:C *38:A1 0.000116986
5 *42:C *17:14 3.42931e-05
6 *42:C *21:35 0.000107496
*RES
1 *41:Y *42:C 31.0235 
*END

*D_NET *14 0.000632557
*CONN
*I *43:B I *D sky130_fd_sc_hd__nor2_1
*I *42:Y O *D sky130_fd_sc_hd__nor3_1
*CAP
1 *43:B 0.00016584
2 *42:Y 0.00016584
3 *43:B stato_next[2] 1.07248e-05
4 *43:B u_next 6.20642e-05
5 *43:B *36:A 0.000153225
6 *43:B *20:32 7.48633e-05
*RES
1 *42:Y *43:B 31.9934 
*END

*D_NET *15 0.000476285
*CONN
*I *45:B I *D sky130_fd_sc_hd__nor2_1
*I *44:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *45:B 0.000159889
2 *44:Y 0.000159889
3 *45:B stato_next[0] 6.1096e-05
4 *34:A *45:B 2.65667e-05
5 *34:B *45:B 3.62662e-06
6 *45:A *45:B 6.52182e-05
*RES
1 *44:Y *45:B 31.4388 
*END

*D_NET *16 0.000183592
*CONN
*I *46:B I *D sky130_fd_sc_hd__nor2_1
*I *45:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 *46:B 8.43972e-05
2 *45:Y 8.43972e-05
3 *46:A *46:B 1.47978e-05
*RES
1 *45:Y *46:B 20.355 
*END

*D_NET *17 0.000702066
*CONN
*I *35:A I *D sky130_fd_sc_hd__nor3_1
*I *42:A I *D sky130_fd_sc_hd__nor3_1
*I *26:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *35:A 8.15188e-05
2 *42:A 0
3 *26:Y 0.000144722
4 *17:14 0.00022624
5 *35:A *19:24 4.88955e-05
6 *35:A *20:32 4.81015e-05
7 *17:14 *35:C 1.48603e-05
8 *17:14 *38:A1 1.17793e-05
9 *17:14 *19:24 6.50727e-05
10 *17:14 *20:32 2.65831e-05
11 *42:C *17:14 3.42931e-05
*RES
1 *26:Y *17:14 22.0811 
2 *17:14 *42:A 9.24915 
3 *17:14 *35:A 11.6364 
*END

*D_NET *18 0.00574883
*CONN
*P linea I
*I *30:B I *D sky130_fd_sc_hd__nor2_1
*I *41:A I *D sky130_fd_sc_hd__nor2_1
*I *38:A2 I *D sky130_fd_sc_hd__o22ai_1
*I *27:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 linea 0.00133659
2 *30:B 0
3 *41:A 3.98096e-05
4 *38:A2 0.00010897
5 *27:A 2.00483e-05
6 *18:30 0.000307262
7 *18:19 0.000330362
8 *18:15 0.00148843
9 *27:A *32:A 0
10 *27:A *21:24 3.6367e-05
11 *38:A2 *38:A1 0.000155806
12 *38:A2 *19:28 0.000118485
13 *38:A2 *19:44 7.65861e-05
14 *38:A2 *20:26 0
15 *41:A *32:A 0
16 *41:A *21:35 3.58669e-05
17 *18:15 *21:9 0.00116131
18 *18:15 *21:15 2.02035e-05
19 *18:19 *21:15 6.64392e-05
20 *18:19 *21:24 0.000112458
21 *18:30 *29:A 0.000127746
22 *18:30 *21:24 6.4929e-05
23 *18:30 *21:35 5.16827e-05
24 *32:B *18:30 8.94761e-05
*RES
1 linea *18:15 13.7613 
2 *18:15 *18:19 4.62973 
3 *18:19 *27:A 10.2076 
4 *18:19 *18:30 5.71483 
5 *18:30 *38:A2 22.1574 
6 *18:30 *41:A 10.5513 
7 *18:15 *30:B 9.24915 
*END

*D_NET *19 0.00315597
*CONN
*P stato[0] I
*I *38:B2 I *D sky130_fd_sc_hd__o22ai_1
*I *36:B I *D sky130_fd_sc_hd__nand2_1
*I *41:B I *D sky130_fd_sc_hd__nor2_1
*I *29:A I *D sky130_fd_sc_hd__inv_1
*I *35:C I *D sky130_fd_sc_hd__nor3_1
*CAP
1 stato[0] 0.000258848
2 *38:B2 0
3 *36:B 0.000182634
4 *41:B 0
5 *29:A 1.47906e-05
6 *35:C 5.55442e-05
7 *19:44 0.000216416
8 *19:28 8.67965e-05
9 *19:24 0.000351656
10 *19:7 0.000560261
11 *29:A *21:35 0.000132597
12 *36:B *28:A 7.34948e-06
13 *36:B *36:A 0
14 *36:B *20:32 5.0715e-05
15 *19:7 *20:7 0.00036758
16 *19:24 *20:32 0.000212692
17 *33:A *19:28 1.79807e-05
18 *33:A *19:44 1.32509e-05
19 *35:A *19:24 4.88955e-05
20 *38:A2 *19:28 0.000118485
21 *38:A2 *19:44 7.65861e-05
22 *39:B *36:B 6.12448e-05
23 *42:B *36:B 0.000113968
24 *42:C *35:C 0
25 *17:14 *35:C 1.48603e-05
26 *17:14 *19:24 6.50727e-05
27 *18:30 *29:A 0.000127746
*RES
1 stato[0] *19:7 4.57933 
2 *19:7 *35:C 14.9583 
3 *19:7 *19:24 13.051 
4 *19:24 *19:28 6.74725 
5 *19:28 *29:A 10.6779 
6 *19:28 *41:B 9.24915 
7 *19:24 *19:44 5.91674 
8 *19:44 *36:B 23.9239 
9 *19:44 *38:B2 9.24915 
*END

*D_NET *20 0.00370403
*CONN
*P stato[1] I
*I *35:B I *D sky130_fd_sc_hd__nor3_1
*I *38:B1 I *D sky130_fd_sc_hd__o22ai_1
*I *28:A I *D sky130_fd_sc_hd__inv_1
*I *36:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 stato[1] 0.000112244
2 *35:B 0
3 *38:B1 0
4 *28:A 0.000107005
5 *36:A 0.00048328
6 *20:32 0.00029341
7 *20:26 0.000202447
8 *20:7 0.000611567
9 *36:A stato_next[2] 5.33358e-06
10 *20:7 u_next 0.000355147
11 *35:A *20:32 4.81015e-05
12 *36:B *28:A 7.34948e-06
13 *36:B *36:A 0
14 *36:B *20:32 5.0715e-05
15 *37:A *36:A 0
16 *38:A2 *20:26 0
17 *39:A *36:A 2.5087e-05
18 *39:B *36:A 0
19 *40:A *36:A 0.000131565
20 *42:B *28:A 4.69048e-05
21 *42:B *20:32 4.76312e-05
22 *43:A *36:A 0.00014472
23 *43:B *36:A 0.000153225
24 *43:B *20:32 7.48633e-05
25 *44:B *28:A 0
26 *2:8 *28:A 2.09761e-05
27 *7:6 *28:A 0.000175603
28 *17:14 *20:32 2.65831e-05
29 *19:7 *20:7 0.00036758
30 *19:24 *20:32 0.000212692
*RES
1 stato[1] *20:7 4.50284 
2 *20:7 *36:A 24.1921 
3 *20:7 *20:26 4.87861 
4 *20:26 *20:32 6.87226 
5 *20:32 *28:A 13.0892 
6 *20:32 *38:B1 9.24915 
7 *20:26 *35:B 9.24915 
*END

*D_NET *21 0.00689699
*CONN
*P stato[2] I
*I *44:A I *D sky130_fd_sc_hd__nor2_1
*I *26:A I *D sky130_fd_sc_hd__inv_1
*I *38:A1 I *D sky130_fd_sc_hd__o22ai_1
*I *32:A I *D sky130_fd_sc_hd__nor2_1
*I *30:A I *D sky130_fd_sc_hd__nor2_1
*CAP
1 stato[2] 0.000811584
2 *44:A 0
3 *26:A 1.44393e-05
4 *38:A1 0.000118607
5 *32:A 2.06324e-05
6 *30:A 0
7 *21:35 0.000250469
8 *21:24 0.000335773
9 *21:15 0.000331162
10 *21:9 0.000945029
11 *21:9 stato_next[0] 0.00158634
12 *21:9 stato_next[1] 3.15775e-05
13 *27:A *32:A 0
14 *27:A *21:24 3.6367e-05
15 *29:A *21:35 0.000132597
16 *31:B *21:9 9.89388e-06
17 *31:B *21:15 0.000127535
18 *31:B *21:24 1.55025e-05
19 *32:B *21:24 9.58242e-05
20 *33:A *21:35 9.58242e-05
21 *38:A2 *38:A1 0.000155806
22 *41:A *32:A 0
23 *41:A *21:35 3.58669e-05
24 *42:C *38:A1 0.000116986
25 *42:C *21:35 0.000107496
26 *45:A *21:9 1.06441e-05
27 *45:A *21:15 2.22342e-05
28 *17:14 *38:A1 1.17793e-05
29 *18:15 *21:9 0.00116131
30 *18:15 *21:15 2.02035e-05
31 *18:19 *21:15 6.64392e-05
32 *18:19 *21:24 0.000112458
33 *18:30 *21:24 6.4929e-05
34 *18:30 *21:35 5.16827e-05
*RES
1 stato[2] *21:9 9.42717 
2 *21:9 *21:15 8.30115 
3 *21:15 *30:A 9.24915 
4 *21:15 *21:24 6.29355 
5 *21:24 *32:A 9.82786 
6 *21:24 *21:35 4.62973 
7 *21:35 *38:A1 22.2307 
8 *21:35 *26:A 9.62893 
9 *21:9 *44:A 13.7491 
*END

*D_NET *22 0.00434972
*CONN
*P stato_next[0] O
*I *34:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 stato_next[0] 0.000631089
2 *34:Y 0.000631089
3 stato_next[0] stato_next[1] 0.00144011
4 *45:B stato_next[0] 6.1096e-05
5 *21:9 stato_next[0] 0.00158634
*RES
1 *34:Y stato_next[0] 23.2091 
*END

*D_NET *23 0.00393133
*CONN
*P stato_next[1] O
*I *46:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 stato_next[1] 0.00122982
2 *46:Y 0.00122982
3 stato_next[0] stato_next[1] 0.00144011
4 *21:9 stato_next[1] 3.15775e-05
*RES
1 *46:Y stato_next[1] 22.7611 
*END

*D_NET *24 0.000786256
*CONN
*P stato_next[2] O
*I *43:Y O *D sky130_fd_sc_hd__nor2_1
*CAP
1 stato_next[2] 0.000214609
2 *43:Y 0.000214609
3 stato_next[2] u_next 0.00034098
4 *36:A stato_next[2] 5.33358e-06
5 *43:B stato_next[2] 1.07248e-05
*RES
1 *43:Y stato_next[2] 18.5541 
*END

*D_NET *25 0.00103532
*CONN
*P u_next O
*I *35:Y O *D sky130_fd_sc_hd__nor3_1
*CAP
1 u_next 0.000138567
2 *35:Y 0.000138567
3 stato_next[2] u_next 0.00034098
4 *43:B u_next 6.20642e-05
5 *20:7 u_next 0.000355147
*RES
1 *35:Y u_next 19.3846 
*END
