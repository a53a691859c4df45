*SPEF "ieee 1481-1999"
*DESIGN "icmil_dp4"
*DATE "05:44:50 Friday December 18, 2026"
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
*1 b[0]
*2 a[3]
*3 _02_
*4 a[2]
*5 _04_
*6 _05_
*7 a[1]
*8 _07_
*9 _08_
*10 _09_
*11 _10_
*12 _11_
*13 _12_
*14 _13_
*15 a[0]
*16 _15_
*17 _16_
*18 _17_
*19 _18_
*20 _19_
*21 _20_
*22 _21_
*23 _22_
*24 _23_
*25 _24_
*26 _25_
*27 _26_
*28 _27_
*29 _28_
*30 _29_
*31 _30_
*32 _31_
*33 a1_n
*34 a3_n
*35 net1
*36 net2
*37 net3
*38 net4
*39 b1_n
*40 b3_n
*41 net5
*42 net6
*43 net7
*44 net8
*45 c1_n
*46 c2
*47 c3_n
*48 net9
*49 net10
*50 net11
*51 net12
*52 net13
*53 net15
*54 net16
*55 net17
*56 net18
*57 net19
*58 net20
*59 net21
*60 net22
*61 net23
*62 net24
*63 net25
*64 s0_n
*65 s2_n
*66 net26
*67 net27
*68 net28
*69 net29
*70 net14
*71 net30
*72 net31
*73 net32
*74 net33
*77 b[1]
*78 b[2]
*79 b[3]
*80 c[0]
*81 c[1]
*82 c[2]
*83 c[3]
*84 ci
*85 sel
*86 co
*87 eq
*88 gt
*89 k[0]
*90 k[1]
*91 m[0]
*92 m[1]
*93 m[2]
*94 m[3]
*95 nz
*96 p
*97 s[0]
*98 s[1]
*99 s[2]
*100 s[3]
*101 x[0]
*102 x[1]
*103 x[2]
*104 x[3]
*105 input5
*106 input4
*107 _34_
*108 _35_
*109 input3
*110 _37_
*111 _38_
*112 _39_
*113 input2
*114 _41_
*115 _42_
*116 _43_
*117 _44_
*118 _45_
*119 _46_
*120 _47_
*121 _48_
*122 _49_
*123 _50_
*124 _51_
*125 _52_
*126 input1
*127 _54_
*128 _55_
*129 _56_
*130 _57_
*131 _58_
*132 _59_
*133 _60_
*134 _61_
*135 _62_
*136 _63_
*137 _64_
*138 _65_
*139 _66_
*140 _67_
*141 _68_
*142 _69_
*143 _70_
*144 _71_
*145 _72_
*146 _73_
*147 _74_
*148 _75_
*149 _76_
*150 _77_
*151 u_fa0
*152 u_fa1
*153 u_fa2
*154 u_fa3
*155 u_inv_a1
*156 u_inv_a3
*157 u_inv_b1
*158 u_inv_b3
*159 u_inv_s0
*160 u_inv_s2
*161 PHY_EDGE_ROW_0_Right_0
*162 PHY_EDGE_ROW_1_Right_1
*163 PHY_EDGE_ROW_2_Right_2
*164 PHY_EDGE_ROW_3_Right_3
*165 PHY_EDGE_ROW_4_Right_4
*166 PHY_EDGE_ROW_5_Right_5
*167 PHY_EDGE_ROW_6_Right_6
*168 PHY_EDGE_ROW_7_Right_7
*169 PHY_EDGE_ROW_8_Right_8
*170 PHY_EDGE_ROW_9_Right_9
*171 PHY_EDGE_ROW_10_Right_10
*172 PHY_EDGE_ROW_11_Right_11
*173 PHY_EDGE_ROW_12_Right_12
*174 PHY_EDGE_ROW_13_Right_13
*175 PHY_EDGE_ROW_0_Left_14
*176 PHY_EDGE_ROW_1_Left_15
*177 PHY_EDGE_ROW_2_Left_16
*178 PHY_EDGE_ROW_3_Left_17
*179 PHY_EDGE_ROW_4_Left_18
*180 PHY_EDGE_ROW_5_Left_19
*181 PHY_EDGE_ROW_6_Left_20
*182 PHY_EDGE_ROW_7_Left_21
*183 PHY_EDGE_ROW_8_Left_22
*184 PHY_EDGE_ROW_9_Left_23
*185 PHY_EDGE_ROW_10_Left_24
*186 PHY_EDGE_ROW_11_Left_25
*187 PHY_EDGE_ROW_12_Left_26
*188 PHY_EDGE_ROW_13_Left_27
*189 input6
*190 input7
*191 input8
*192 input9
*193 input10
*194 input11
*195 input12
*196 input13
*197 input14
*198 output15
*199 output16
*200 output17
*201 output18
*202 output19
*203 output20
*204 output21
*205 output22
*206 output23
*207 output24
*208 output25
*209 output26
*210 output27
*211 output28
*212 output29
*213 output30
*214 output31
*215 output32
*216 output33
*217 FILLER_0_2
*218 FILLER_0_12
*219 FILLER_0_14
*220 FILLER_0_29
*221 FILLER_0_49
*222 FILLER_0_67
*223 FILLER_1_2
*224 FILLER_1_12
*225 FILLER_1_25
*226 FILLER_1_64
*227 FILLER_1_70
*228 FILLER_2_2
*229 FILLER_2_4
*230 FILLER_2_15
*231 FILLER_2_17
*232 FILLER_2_28
*233 FILLER_2_47
*234 FILLER_2_60
*235 FILLER_2_69
*236 FILLER_3_2
*237 FILLER_3_10
*238 FILLER_3_16
*239 FILLER_3_25
*240 FILLER_3_40
*241 FILLER_3_61
*242 FILLER_3_63
*243 FILLER_4_2
*244 FILLER_4_10
*245 FILLER_4_29
*246 FILLER_4_39
*247 FILLER_4_41
*248 FILLER_4_56
*249 FILLER_4_70
*250 FILLER_5_2
*251 FILLER_5_8
*252 FILLER_5_18
*253 FILLER_5_29
*254 FILLER_5_38
*255 FILLER_5_40
*256 FILLER_5_51
*257 FILLER_5_70
*258 FILLER_6_2
*259 FILLER_6_10
*260 FILLER_6_12
*261 FILLER_6_29
*262 FILLER_6_36
*263 FILLER_6_68
*264 FILLER_6_70
*265 FILLER_7_2
*266 FILLER_7_10
*267 FILLER_7_21
*268 FILLER_7_33
*269 FILLER_7_48
*270 FILLER_7_54
*271 FILLER_7_56
*272 FILLER_7_64
*273 FILLER_7_70
*274 FILLER_8_17
*275 FILLER_8_22
*276 FILLER_8_30
*277 FILLER_8_38
*278 FILLER_8_62
*279 FILLER_9_2
*280 FILLER_9_8
*281 FILLER_9_13
*282 FILLER_9_35
*283 FILLER_9_41
*284 FILLER_9_70
*285 FILLER_10_2
*286 FILLER_10_14
*287 FILLER_10_20
*288 FILLER_10_34
*289 FILLER_10_36
*290 FILLER_10_46
*291 FILLER_10_68
*292 FILLER_10_70
*293 FILLER_11_2
*294 FILLER_11_16
*295 FILLER_11_18
*296 FILLER_11_33
*297 FILLER_11_39
*298 FILLER_11_47
*299 FILLER_11_61
*300 FILLER_12_9
*301 FILLER_12_28
*302 FILLER_12_39
*303 FILLER_12_69
*304 FILLER_13_2
*305 FILLER_13_12
*306 FILLER_13_14
*307 FILLER_13_27
*308 FILLER_13_33
*309 FILLER_13_35
*310 FILLER_13_43
*311 FILLER_13_45
*312 FILLER_13_63
*313 FILLER_13_69

*PORTS
a[0] I
a[1] I
a[2] I
a[3] I
b[0] I
b[1] I
b[2] I
b[3] I
c[0] I
c[1] I
c[2] I
c[3] I
ci I
co O
eq O
gt O
k[0] O
k[1] O
m[0] O
m[1] O
m[2] O
m[3] O
nz O
p O
s[0] O
s[1] O
s[2] O
s[3] O
sel I
x[0] O
x[1] O
x[2] O
x[3] O

*D_NET *1 0.000123915
*CONN
*P b[0] I
*I *105:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 b[0] 4.31304e-05
2 *105:A 4.31304e-05
3 *105:A k[0] 4.9368e-06
4 *105:A *196:A 3.2717e-05
*RES
1 b[0] *105:A 27.1356 
*END

*D_NET *2 0.000159685
*CONN
*P a[3] I
*I *106:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 a[3] 5.95267e-05
2 *106:A 5.95267e-05
3 *106:A m[3] 4.0632e-05
4 *106:A *38:21 0
*RES
1 a[3] *106:A 34.6009 
*END

*D_NET *3 6.69858e-05
*CONN
*I *112:A I *D NAND2xp5_ASAP7_75t_R
*I *108:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *112:A 2.62948e-05
2 *108:Y 2.62948e-05
3 *112:A *108:A 2.97289e-06
4 *112:A *112:B 2.11853e-06
5 *112:A *148:A 9.30483e-06
6 *112:A *215:A 0
*RES
1 *108:Y *112:A 12.3354 
*END

*D_NET *4 0.000159463
*CONN
*P a[2] I
*I *109:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 a[2] 7.97819e-06
2 *109:A 0
3 *4:13 6.98617e-05
4 *4:11 7.78399e-05
5 *4:11 s[2] 2.01371e-06
6 *4:11 *190:A 0
7 *4:13 *190:A 0
8 *4:13 *37:10 1.76928e-06
*RES
1 a[2] *4:11 5.17801 
2 *4:11 *4:13 51.878 
3 *4:13 *109:A 0.0172 
*END

*D_NET *5 0.00031939
*CONN
*I *149:A I *D NAND2xp5_ASAP7_75t_R
*I *111:B I *D NAND2xp5_ASAP7_75t_R
*I *115:A I *D NAND2xp5_ASAP7_75t_R
*I *118:A I *D NAND2xp5_ASAP7_75t_R
*I *110:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *149:A 2.18512e-05
2 *111:B 0
3 *115:A 7.6143e-06
4 *118:A 3.30464e-05
5 *110:Y 1.08921e-05
6 *5:32 7.43664e-05
7 *5:21 7.85666e-05
8 *5:8 6.23756e-05
9 *115:A *214:A 1.94746e-05
10 *118:A *119:A 2.48065e-06
11 *118:A *119:B 7.54e-06
12 *149:A x[3] 0
13 *149:A *145:B 0
14 *149:A *150:B 6.33206e-07
15 *5:21 *145:A 0
16 *5:32 *115:B 0
17 *5:32 *145:B 0
18 *5:32 *146:A 0
19 *5:32 *214:A 0
20 *5:32 *49:16 5.49212e-07
*RES
1 *110:Y *5:8 3.77818 
2 *5:8 *118:A 23.1206 
3 *5:8 *5:21 12.9528 
4 *5:21 *115:A 5.91748 
5 *5:21 *5:32 37.7321 
6 *5:32 *111:B 0.0344 
7 *5:32 *149:A 12.8455 
*END

*D_NET *6 1.99254e-05
*CONN
*I *112:B I *D NAND2xp5_ASAP7_75t_R
*I *111:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *112:B 5.16964e-06
2 *111:Y 5.16964e-06
3 *112:B *215:A 7.46759e-06
4 *112:A *112:B 2.11853e-06
*RES
1 *111:Y *112:B 5.38265 
*END

*D_NET *7 0.000154691
*CONN
*P a[1] I
*I *113:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 a[1] 5.62627e-05
2 *113:A 5.62627e-05
3 *113:A s[1] 9.6999e-06
4 *113:A *189:A 2.32885e-05
5 *113:A *77:11 9.17672e-06
*RES
1 a[1] *113:A 46.3849 
*END

*D_NET *8 4.5533e-05
*CONN
*I *116:A I *D NAND2xp5_ASAP7_75t_R
*I *114:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *116:A 1.30721e-05
2 *114:Y 1.30721e-05
3 *116:A *114:B 9.66909e-06
4 *116:A *145:A 9.71971e-06
5 *116:A *70:28 0
*RES
1 *114:Y *116:A 7.19157 
*END

*D_NET *9 2.39488e-05
*CONN
*I *116:B I *D NAND2xp5_ASAP7_75t_R
*I *115:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *116:B 8.36553e-06
2 *115:Y 8.36553e-06
3 *116:B *214:A 7.2178e-06
*RES
1 *115:Y *116:B 5.38265 
*END

*D_NET *10 0.000128476
*CONN
*I *119:A I *D NAND2xp5_ASAP7_75t_R
*I *117:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *119:A 4.10863e-05
2 *117:Y 4.10863e-05
3 *119:A *119:B 3.58636e-05
4 *119:A *35:8 7.95905e-06
5 *118:A *119:A 2.48065e-06
*RES
1 *117:Y *119:A 17.6836 
*END

*D_NET *11 6.02386e-05
*CONN
*I *119:B I *D NAND2xp5_ASAP7_75t_R
*I *118:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *119:B 8.41752e-06
2 *118:Y 8.41752e-06
3 *118:A *119:B 7.54e-06
4 *119:A *119:B 3.58636e-05
*RES
1 *118:Y *119:B 9.12642 
*END

*D_NET *12 7.00139e-05
*CONN
*I *121:A I *D INVx8_ASAP7_75t_R
*I *120:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *121:A 3.41927e-05
2 *120:Y 3.41927e-05
3 *121:A *142:B2 1.62854e-06
*RES
1 *120:Y *121:A 17.9448 
*END

*D_NET *13 0.000153791
*CONN
*I *123:A I *D INVx8_ASAP7_75t_R
*I *122:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *123:A 3.13698e-05
2 *122:Y 3.13698e-05
3 *123:A *122:A 5.19475e-06
4 *123:A *36:12 6.14598e-05
5 *123:A *36:16 1.99018e-05
6 *123:A *36:33 4.49469e-06
*RES
1 *122:Y *123:A 28.9149 
*END

*D_NET *14 0.000168208
*CONN
*I *125:A I *D INVx8_ASAP7_75t_R
*I *124:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *125:A 5.78777e-05
2 *124:Y 5.78777e-05
3 *125:A *124:C 1.0196e-05
4 *125:A *159:A 0
5 *125:A *41:25 4.57952e-06
6 *125:A *89:8 3.04233e-05
7 *125:A *91:10 7.2538e-06
*RES
1 *124:Y *125:A 43.1479 
*END

*D_NET *15 0.000131304
*CONN
*P a[0] I
*I *126:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 a[0] 5.10474e-05
2 *126:A 5.10474e-05
3 *126:A x[0] 2.92092e-05
4 *126:A *117:A 0
5 *126:A *192:A 0
6 *126:A *48:47 0
*RES
1 a[0] *126:A 32.3653 
*END

*D_NET *16 8.80275e-05
*CONN
*I *134:A I *D MAJIxp5_ASAP7_75t_L
*I *127:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *134:A 2.6712e-05
2 *127:Y 2.6712e-05
3 *134:A *141:C 1.15587e-05
4 *134:A *143:B 9.6678e-06
5 *134:A *38:35 5.04414e-06
6 *134:A *44:12 8.33296e-06
7 *134:A *51:25 0
8 *134:A *88:8 0
*RES
1 *127:Y *134:A 18.2848 
*END

*D_NET *17 2.52497e-05
*CONN
*I *133:A I *D MAJIxp5_ASAP7_75t_L
*I *128:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *133:A 7.42694e-06
2 *128:Y 7.42694e-06
3 *133:A *134:C 8.71771e-06
4 *133:A *142:B2 0
5 *133:A *37:28 1.67815e-06
*RES
1 *128:Y *133:A 6.82679 
*END

*D_NET *18 1.3637e-05
*CONN
*I *132:B I *D MAJIxp5_ASAP7_75t_L
*I *129:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *132:B 5.15562e-06
2 *129:Y 5.15562e-06
3 *132:B *133:C 3.32579e-06
4 *132:B *70:62 0
*RES
1 *129:Y *132:B 4.57413 
*END

*D_NET *19 1.40848e-05
*CONN
*I *131:B I *D NAND2xp5_ASAP7_75t_R
*I *130:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *131:B 4.22346e-06
2 *130:Y 4.22346e-06
3 *131:B *35:57 5.6379e-06
*RES
1 *130:Y *131:B 4.57413 
*END

*D_NET *20 1.28227e-05
*CONN
*I *132:C I *D MAJIxp5_ASAP7_75t_L
*I *131:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *132:C 6.41134e-06
2 *131:Y 6.41134e-06
3 *132:C *70:62 0
*RES
1 *131:Y *132:C 4.57413 
*END

*D_NET *21 0.000176065
*CONN
*I *133:C I *D MAJIxp5_ASAP7_75t_L
*I *132:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *133:C 4.30638e-05
2 *132:Y 4.30638e-05
3 *133:C *108:A 1.44167e-06
4 *133:C *120:B 1.62854e-06
5 *133:C *132:A 2.70616e-05
6 *133:C *142:A1 9.30483e-06
7 *133:C *142:A2 1.84095e-05
8 *133:C *37:28 2.02764e-05
9 *133:C *70:62 0
10 *133:C *70:75 0
11 *133:C *96:18 8.48944e-06
12 *132:B *133:C 3.32579e-06
*RES
1 *132:Y *133:C 38.0584 
*END

*D_NET *22 0.000134457
*CONN
*I *134:C I *D MAJIxp5_ASAP7_75t_L
*I *133:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *134:C 5.79492e-05
2 *133:Y 5.79492e-05
3 *134:C *142:B2 0
4 *134:C *37:28 3.76935e-06
5 *134:C *44:36 0
6 *134:C *51:25 2.74606e-06
7 *134:C *51:31 3.32579e-06
8 *133:A *134:C 8.71771e-06
*RES
1 *133:Y *134:C 40.056 
*END

*D_NET *23 4.09994e-05
*CONN
*I *137:A I *D OR2x2_ASAP7_75t_R
*I *135:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *137:A 1.93972e-05
2 *135:Y 1.93972e-05
3 *137:A *137:B 2.20493e-06
*RES
1 *135:Y *137:A 14.6261 
*END

*D_NET *24 0.000218866
*CONN
*I *137:B I *D OR2x2_ASAP7_75t_R
*I *136:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *137:B 6.86885e-06
2 *136:Y 5.12009e-06
3 *24:10 7.21621e-05
4 *24:8 7.04134e-05
5 *137:B *140:A 2.03526e-06
6 *24:8 *107:A2 8.9147e-07
7 *24:10 *138:B 0
8 *24:10 *140:A 1.2903e-05
9 *24:10 *152:A 5.97901e-06
10 *24:10 *152:CI 9.93499e-06
11 *24:10 *153:CI 0
12 *24:10 *199:A 3.03529e-05
13 *24:10 *42:12 0
14 *137:A *137:B 2.20493e-06
*RES
1 *136:Y *24:8 2.70852 
2 *24:8 *24:10 52.3744 
3 *24:10 *137:B 4.84783 
*END

*D_NET *25 4.81645e-05
*CONN
*I *140:A I *D NOR3xp33_ASAP7_75t_L
*I *137:Y O *D OR2x2_ASAP7_75t_R
*CAP
1 *140:A 1.66131e-05
2 *137:Y 1.66131e-05
3 *137:B *140:A 2.03526e-06
4 *24:10 *140:A 1.2903e-05
*RES
1 *137:Y *140:A 9.38755 
*END

*D_NET *26 3.4341e-05
*CONN
*I *140:B I *D NOR3xp33_ASAP7_75t_L
*I *138:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *140:B 8.29865e-06
2 *138:Y 8.29865e-06
3 *140:B *153:CI 0
4 *140:B *199:A 9.93857e-06
5 *140:B *43:39 7.80516e-06
*RES
1 *138:Y *140:B 5.5871 
*END

*D_NET *27 3.6007e-05
*CONN
*I *140:C I *D NOR3xp33_ASAP7_75t_L
*I *139:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *140:C 4.00086e-06
2 *139:Y 4.00086e-06
3 *140:C *199:A 1.45118e-05
4 *140:C *37:16 9.75735e-06
5 *140:C *43:39 3.73615e-06
*RES
1 *139:Y *140:C 6.98712 
*END

*D_NET *28 2.5628e-05
*CONN
*I *144:A I *D INVx8_ASAP7_75t_R
*I *143:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *144:A 7.93532e-06
2 *143:Y 7.93532e-06
3 *144:A *38:25 7.63254e-06
4 *144:A *38:35 2.12481e-06
*RES
1 *143:Y *144:A 6.4523 
*END

*D_NET *29 3.20832e-05
*CONN
*I *147:A I *D XOR2xp5_ASAP7_75t_R
*I *145:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *147:A 1.05084e-05
2 *145:Y 1.05084e-05
3 *147:A *145:A 5.6882e-06
4 *147:A *50:32 0
5 *147:A *70:62 6.72662e-07
6 *147:A *70:75 4.7055e-06
*RES
1 *145:Y *147:A 7.24825 
*END

*D_NET *30 3.76621e-05
*CONN
*I *147:B I *D XOR2xp5_ASAP7_75t_R
*I *146:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *147:B 1.13409e-05
2 *146:Y 1.13409e-05
3 *147:B *145:A 1.33022e-05
4 *147:B *146:A 1.67815e-06
*RES
1 *146:Y *147:B 8.3179 
*END

*D_NET *31 6.21746e-05
*CONN
*I *150:A I *D NAND2xp5_ASAP7_75t_R
*I *148:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *150:A 2.20801e-05
2 *148:Y 2.20801e-05
3 *150:A *148:A 1.62312e-05
4 *150:A *216:A 1.78333e-06
*RES
1 *148:Y *150:A 15.0095 
*END

*D_NET *32 1.84358e-05
*CONN
*I *150:B I *D NAND2xp5_ASAP7_75t_R
*I *149:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *150:B 8.90127e-06
2 *149:Y 8.90127e-06
3 *150:B x[3] 0
4 *150:B *148:A 0
5 *150:B *148:B 0
6 *149:A *150:B 6.33206e-07
*RES
1 *149:Y *150:B 5.70046 
*END

*D_NET *33 1.45327e-05
*CONN
*I *152:A I *D FAx1_ASAP7_75t_R
*I *155:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *152:A 4.27687e-06
2 *155:Y 4.27687e-06
3 *152:A *153:CI 0
4 *24:10 *152:A 5.97901e-06
*RES
1 *155:Y *152:A 4.55693 
*END

*D_NET *34 1.22467e-05
*CONN
*I *154:A I *D FAx1_ASAP7_75t_R
*I *156:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *154:A 5.30909e-06
2 *156:Y 5.30909e-06
3 *154:A *156:A 1.62854e-06
*RES
1 *156:Y *154:A 4.55693 
*END

*D_NET *35 0.000403544
*CONN
*I *107:A1 I *D AOI22xp5_ASAP7_75t_SL
*I *131:A I *D NAND2xp5_ASAP7_75t_R
*I *124:A I *D MAJIxp5_ASAP7_75t_L
*I *151:A I *D FAx1_ASAP7_75t_R
*I *136:A I *D XOR2xp5_ASAP7_75t_R
*I *117:A I *D NAND2xp5_ASAP7_75t_R
*I *126:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *107:A1 2.06579e-05
2 *131:A 0
3 *124:A 3.32373e-06
4 *151:A 8.1873e-06
5 *136:A 0
6 *117:A 4.57501e-06
7 *126:Y 2.95604e-05
8 *35:57 3.17803e-05
9 *35:34 2.25558e-05
10 *35:23 7.03953e-05
11 *35:19 7.81795e-05
12 *35:8 4.18418e-05
13 *117:A *48:10 7.64289e-07
14 *117:A *48:23 1.21149e-06
15 *151:A *89:8 4.76924e-06
16 *35:8 *124:B 6.07405e-06
17 *35:19 *117:B 4.50962e-06
18 *35:19 *48:23 2.45021e-07
19 *35:23 *107:A2 0
20 *35:23 *107:B1 2.37122e-05
21 *35:23 *70:34 3.91501e-06
22 *35:34 *89:8 1.77032e-05
23 *35:57 *117:B 3.14543e-06
24 *35:57 *48:23 2.31409e-07
25 *35:57 *70:34 7.89271e-06
26 *35:57 *70:62 4.71596e-06
27 *119:A *35:8 7.95905e-06
28 *126:A *117:A 0
29 *131:B *35:57 5.6379e-06
*RES
1 *126:Y *35:8 17.6836 
2 *35:8 *117:A 3.97656 
3 *35:8 *35:19 5.63166 
4 *35:19 *35:23 27.2933 
5 *35:23 *136:A 0.0172 
6 *35:23 *35:34 8.37967 
7 *35:34 *151:A 5.18306 
8 *35:34 *124:A 1.63888 
9 *35:19 *35:57 12.4069 
10 *35:57 *131:A 0.0172 
11 *35:57 *107:A1 10.1789 
*END

*D_NET *36 0.000635951
*CONN
*I *155:A I *D INVx8_ASAP7_75t_R
*I *142:B1 I *D AOI22xp5_ASAP7_75t_SL
*I *138:A I *D XOR2xp5_ASAP7_75t_R
*I *129:A I *D INVx8_ASAP7_75t_R
*I *114:B I *D NAND2xp5_ASAP7_75t_R
*I *122:B I *D MAJIxp5_ASAP7_75t_L
*I *113:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *155:A 0
2 *142:B1 1.11974e-05
3 *138:A 0
4 *129:A 0
5 *114:B 1.27785e-05
6 *122:B 1.09033e-05
7 *113:Y 2.37995e-05
8 *36:53 1.68783e-05
9 *36:33 4.24169e-05
10 *36:18 4.74052e-05
11 *36:16 2.39865e-05
12 *36:12 8.57804e-05
13 *36:10 9.81379e-05
14 *114:B *145:A 1.55366e-05
15 *114:B *49:29 3.89037e-06
16 *114:B *70:62 1.86925e-05
17 *122:B *122:C 0
18 *142:B1 *138:B 1.09842e-06
19 *142:B1 *202:A 7.54771e-06
20 *36:12 *87:16 2.78257e-05
21 *36:33 *122:A 4.56559e-05
22 *36:33 *49:29 4.6315e-05
23 *36:53 *138:B 5.79724e-07
24 *116:A *114:B 9.66909e-06
25 *123:A *36:12 6.14598e-05
26 *123:A *36:16 1.99018e-05
27 *123:A *36:33 4.49469e-06
*RES
1 *113:Y *36:10 17.5097 
2 *36:10 *36:12 41.1815 
3 *36:12 *36:16 5.90028 
4 *36:16 *36:18 3.94216 
5 *36:18 *122:B 8.67662 
6 *36:18 *36:33 31.0371 
7 *36:33 *114:B 16.3267 
8 *36:33 *129:A 0.0172 
9 *36:16 *36:53 3.379 
10 *36:53 *138:A 0.0344 
11 *36:53 *142:B1 8.67662 
12 *36:12 *155:A 0.0172 
*END

*D_NET *37 0.000482143
*CONN
*I *153:A I *D FAx1_ASAP7_75t_R
*I *120:C I *D MAJIxp5_ASAP7_75t_L
*I *139:B I *D XOR2xp5_ASAP7_75t_R
*I *133:B I *D MAJIxp5_ASAP7_75t_L
*I *108:A I *D NAND2xp5_ASAP7_75t_R
*I *109:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *153:A 4.36543e-06
2 *120:C 1.41086e-05
3 *139:B 0
4 *133:B 0
5 *108:A 2.01861e-05
6 *109:Y 2.29614e-05
7 *37:28 5.22739e-05
8 *37:20 3.54906e-05
9 *37:16 7.68205e-05
10 *37:10 8.66358e-05
11 *108:A *148:A 8.87763e-06
12 *120:C *120:A 1.74126e-05
13 *120:C *120:B 2.12481e-06
14 *153:A *153:B 2.02764e-05
15 *153:A *153:CI 4.10928e-06
16 *153:A *154:CI 1.22048e-05
17 *37:10 *153:B 1.34329e-05
18 *37:10 *153:CI 7.7278e-06
19 *37:10 *43:35 4.83862e-06
20 *37:10 *43:39 5.85387e-06
21 *37:16 *120:A 3.03306e-06
22 *37:16 *43:39 6.83843e-06
23 *37:20 *120:A 8.33296e-06
24 *37:28 *120:A 2.12481e-06
25 *37:28 *120:B 1.04475e-05
26 *37:28 *142:B2 0
27 *37:28 *70:75 0
28 *112:A *108:A 2.97289e-06
29 *133:A *37:28 1.67815e-06
30 *133:C *108:A 1.44167e-06
31 *133:C *37:28 2.02764e-05
32 *134:C *37:28 3.76935e-06
33 *140:C *37:16 9.75735e-06
34 *4:13 *37:10 1.76928e-06
*RES
1 *109:Y *37:10 15.3213 
2 *37:10 *37:16 29.4498 
3 *37:16 *37:20 2.83303 
4 *37:20 *37:28 25.6246 
5 *37:28 *108:A 13.3878 
6 *37:28 *133:B 0.0172 
7 *37:20 *139:B 0.0172 
8 *37:16 *120:C 9.88798 
9 *37:10 *153:A 7.90152 
*END

*D_NET *38 0.000468568
*CONN
*I *156:A I *D INVx8_ASAP7_75t_R
*I *143:A I *D MAJIxp5_ASAP7_75t_L
*I *141:A I *D NOR3xp33_ASAP7_75t_L
*I *127:A I *D INVx8_ASAP7_75t_R
*I *148:B I *D NAND2xp5_ASAP7_75t_R
*I *135:A I *D XOR2xp5_ASAP7_75t_R
*I *106:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *156:A 8.58218e-06
2 *143:A 0
3 *141:A 0
4 *127:A 1.41001e-05
5 *148:B 3.20016e-05
6 *135:A 2.05615e-05
7 *106:Y 0
8 *38:39 5.34067e-05
9 *38:35 3.99438e-05
10 *38:25 6.14409e-05
11 *38:21 4.80116e-05
12 *38:4 3.11889e-05
13 *127:A *51:6 1.1364e-05
14 *148:B *141:B 8.33296e-06
15 *148:B *148:A 1.25483e-05
16 *148:B *51:25 0
17 *148:B *51:31 0
18 *156:A *191:A 0
19 *38:21 *158:A 9.8079e-06
20 *38:25 *44:6 3.14364e-05
21 *38:25 *44:12 1.50153e-05
22 *38:35 *141:B 3.89037e-06
23 *38:35 *141:C 8.35802e-06
24 *38:35 *207:A 2.29378e-05
25 *38:35 *44:12 2.28976e-06
26 *38:35 *88:8 0
27 *38:39 *141:B 1.692e-05
28 *106:A *38:21 0
29 *134:A *38:35 5.04414e-06
30 *144:A *38:25 7.63254e-06
31 *144:A *38:35 2.12481e-06
32 *150:B *148:B 0
33 *154:A *156:A 1.62854e-06
*RES
1 *106:Y *38:4 0.0172 
2 *38:4 *135:A 13.819 
3 *38:4 *38:21 7.90152 
4 *38:21 *38:25 32.6415 
5 *38:25 *38:35 27.2858 
6 *38:35 *38:39 6.77519 
7 *38:39 *148:B 24.6153 
8 *38:39 *127:A 8.05678 
9 *38:35 *141:A 0.0172 
10 *38:25 *143:A 0.0172 
11 *38:21 *156:A 6.79239 
*END

*D_NET *39 3.15866e-05
*CONN
*I *152:B I *D FAx1_ASAP7_75t_R
*I *157:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *152:B 6.64356e-06
2 *157:Y 6.64356e-06
3 *152:B *152:CI 0
4 *152:B *153:CI 8.71771e-06
5 *152:B *210:A 9.58178e-06
6 *152:B *43:12 0
*RES
1 *157:Y *152:B 6.80959 
*END

*D_NET *40 1.80141e-05
*CONN
*I *154:B I *D FAx1_ASAP7_75t_R
*I *158:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *154:B 8.73243e-06
2 *158:Y 8.73243e-06
3 *154:B *154:CI 0
4 *154:B *198:A 0
5 *154:B *212:A 5.49212e-07
*RES
1 *158:Y *154:B 6.80959 
*END

*D_NET *41 0.000148997
*CONN
*I *136:B I *D XOR2xp5_ASAP7_75t_R
*I *151:B I *D FAx1_ASAP7_75t_R
*I *124:C I *D MAJIxp5_ASAP7_75t_L
*I *105:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *136:B 1.91747e-05
2 *151:B 0
3 *124:C 3.13555e-05
4 *105:Y 0
5 *41:25 3.45862e-05
6 *41:4 4.6767e-05
7 *124:C *48:47 0
8 *136:B *107:A2 2.3376e-06
9 *41:25 *151:CI 0
10 *41:25 *89:8 0
11 *125:A *124:C 1.0196e-05
12 *125:A *41:25 4.57952e-06
*RES
1 *105:Y *41:4 0.0172 
2 *41:4 *124:C 15.8449 
3 *41:4 *41:25 9.39264 
4 *41:25 *151:B 0.0172 
5 *41:25 *136:B 12.7321 
*END

*D_NET *42 0.000304645
*CONN
*I *157:A I *D INVx8_ASAP7_75t_R
*I *138:B I *D XOR2xp5_ASAP7_75t_R
*I *122:C I *D MAJIxp5_ASAP7_75t_L
*I *189:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *157:A 0
2 *138:B 1.91036e-05
3 *122:C 4.13683e-05
4 *189:Y 4.53257e-05
5 *42:12 9.53725e-05
6 *42:6 8.02263e-05
7 *122:C *122:A 3.68287e-06
8 *122:C *132:A 0
9 *122:C *142:A2 0
10 *42:6 *210:A 1.73741e-05
11 *42:12 *89:8 5.13209e-07
12 *122:B *122:C 0
13 *142:B1 *138:B 1.09842e-06
14 *24:10 *138:B 0
15 *24:10 *42:12 0
16 *36:53 *138:B 5.79724e-07
*RES
1 *189:Y *42:6 20.8754 
2 *42:6 *42:12 21.6122 
3 *42:12 *122:C 20.2541 
4 *42:12 *138:B 12.9872 
5 *42:6 *157:A 0.0172 
*END

*D_NET *43 0.000708179
*CONN
*I *153:B I *D FAx1_ASAP7_75t_R
*I *139:A I *D XOR2xp5_ASAP7_75t_R
*I *120:A I *D MAJIxp5_ASAP7_75t_L
*I *107:A2 I *D AOI22xp5_ASAP7_75t_SL
*I *190:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *153:B 1.01376e-05
2 *139:A 0
3 *120:A 2.57162e-05
4 *107:A2 0.000129522
5 *190:Y 2.42473e-05
6 *43:39 5.9178e-05
7 *43:35 6.24856e-05
8 *43:12 0.000171217
9 *43:8 8.48283e-05
10 *107:A2 *107:B1 3.73913e-06
11 *107:A2 *107:B2 5.27966e-06
12 *120:A *120:B 3.96653e-06
13 *43:8 k[1] 8.39579e-06
14 *43:12 *153:CI 0
15 *43:12 *210:A 0
16 *43:12 *87:16 6.33206e-06
17 *43:35 *153:CI 1.70866e-06
18 *43:39 *199:A 1.45118e-05
19 *120:C *120:A 1.74126e-05
20 *136:B *107:A2 2.3376e-06
21 *140:B *43:39 7.80516e-06
22 *140:C *43:39 3.73615e-06
23 *152:B *43:12 0
24 *153:A *153:B 2.02764e-05
25 *24:8 *107:A2 8.9147e-07
26 *35:23 *107:A2 0
27 *37:10 *153:B 1.34329e-05
28 *37:10 *43:35 4.83862e-06
29 *37:10 *43:39 5.85387e-06
30 *37:16 *120:A 3.03306e-06
31 *37:16 *43:39 6.83843e-06
32 *37:20 *120:A 8.33296e-06
33 *37:28 *120:A 2.12481e-06
*RES
1 *190:Y *43:8 12.3354 
2 *43:8 *43:12 28.7387 
3 *43:12 *107:A2 48.9474 
4 *43:8 *43:35 12.4661 
5 *43:35 *43:39 24.0843 
6 *43:39 *120:A 19.8154 
7 *43:39 *139:A 0.0172 
8 *43:35 *153:B 11.2805 
*END

*D_NET *44 0.000534752
*CONN
*I *158:A I *D INVx8_ASAP7_75t_R
*I *135:B I *D XOR2xp5_ASAP7_75t_R
*I *142:B2 I *D AOI22xp5_ASAP7_75t_SL
*I *141:C I *D NOR3xp33_ASAP7_75t_L
*I *143:C I *D MAJIxp5_ASAP7_75t_L
*I *191:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *158:A 2.32756e-05
2 *135:B 1.79805e-05
3 *142:B2 4.33005e-05
4 *141:C 2.5595e-05
5 *143:C 1.04011e-06
6 *191:Y 0
7 *44:36 7.82065e-05
8 *44:12 5.89964e-05
9 *44:6 9.13833e-05
10 *44:4 6.53721e-05
11 *141:C *141:B 0
12 *141:C *51:25 0
13 *142:B2 *120:B 3.69423e-05
14 *143:C *143:B 3.68287e-06
15 *44:12 *51:25 0
16 *44:36 *88:8 5.49212e-07
17 *121:A *142:B2 1.62854e-06
18 *133:A *142:B2 0
19 *134:A *141:C 1.15587e-05
20 *134:A *44:12 8.33296e-06
21 *134:C *142:B2 0
22 *134:C *44:36 0
23 *37:28 *142:B2 0
24 *38:21 *158:A 9.8079e-06
25 *38:25 *44:6 3.14364e-05
26 *38:25 *44:12 1.50153e-05
27 *38:35 *141:C 8.35802e-06
28 *38:35 *44:12 2.28976e-06
*RES
1 *191:Y *44:4 0.0172 
2 *44:4 *44:6 22.9975 
3 *44:6 *44:12 18.343 
4 *44:12 *143:C 1.10405 
5 *44:12 *141:C 15.8844 
6 *44:6 *44:36 12.97 
7 *44:36 *142:B2 36.5835 
8 *44:36 *135:B 10.1961 
9 *44:4 *158:A 11.453 
*END

*D_NET *45 7.1308e-05
*CONN
*I *152:CI I *D FAx1_ASAP7_75t_R
*I *151:CON O *D FAx1_ASAP7_75t_R
*CAP
1 *152:CI 3.02831e-05
2 *151:CON 3.02831e-05
3 *152:CI *153:CI 8.06799e-07
4 *152:B *152:CI 0
5 *24:10 *152:CI 9.93499e-06
*RES
1 *151:CON *152:CI 23.6874 
*END

*D_NET *46 0.000156097
*CONN
*I *153:CI I *D FAx1_ASAP7_75t_R
*I *152:CON O *D FAx1_ASAP7_75t_R
*CAP
1 *153:CI 5.76238e-05
2 *152:CON 5.76238e-05
3 *153:CI *154:CI 5.23062e-06
4 *153:CI *199:A 0
5 *153:CI *202:A 1.25483e-05
6 *153:CI *210:A 0
7 *153:CI *87:16 0
8 *140:B *153:CI 0
9 *152:A *153:CI 0
10 *152:B *153:CI 8.71771e-06
11 *152:CI *153:CI 8.06799e-07
12 *153:A *153:CI 4.10928e-06
13 *24:10 *153:CI 0
14 *37:10 *153:CI 7.7278e-06
15 *43:12 *153:CI 0
16 *43:35 *153:CI 1.70866e-06
*RES
1 *152:CON *153:CI 43.1269 
*END

*D_NET *47 0.000103797
*CONN
*I *154:CI I *D FAx1_ASAP7_75t_R
*I *153:CON O *D FAx1_ASAP7_75t_R
*CAP
1 *154:CI 4.27772e-05
2 *153:CON 4.27772e-05
3 *154:CI *160:A 0
4 *154:CI *198:A 8.06799e-07
5 *153:A *154:CI 1.22048e-05
6 *153:CI *154:CI 5.23062e-06
7 *154:B *154:CI 0
*RES
1 *153:CON *154:CI 35.5139 
*END

*D_NET *48 0.000406
*CONN
*I *107:B2 I *D AOI22xp5_ASAP7_75t_SL
*I *124:B I *D MAJIxp5_ASAP7_75t_L
*I *130:A I *D INVx8_ASAP7_75t_R
*I *145:A I *D XOR2xp5_ASAP7_75t_R
*I *118:B I *D NAND2xp5_ASAP7_75t_R
*I *192:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *107:B2 2.47668e-05
2 *124:B 9.41194e-06
3 *130:A 0
4 *145:A 4.72454e-05
5 *118:B 0
6 *192:Y 0
7 *48:47 6.28379e-05
8 *48:23 6.2489e-05
9 *48:10 4.58605e-05
10 *48:4 5.92761e-05
11 *107:B2 *107:B1 1.09176e-05
12 *145:A *115:B 1.47841e-05
13 *145:A *146:A 2.83874e-06
14 *145:A *70:34 1.94656e-06
15 *145:A *70:62 3.94432e-06
16 *145:A *70:75 5.37866e-07
17 *48:10 *213:A 1.09067e-06
18 *107:A2 *107:B2 5.27966e-06
19 *114:B *145:A 1.55366e-05
20 *116:A *145:A 9.71971e-06
21 *117:A *48:10 7.64289e-07
22 *117:A *48:23 1.21149e-06
23 *124:C *48:47 0
24 *126:A *48:47 0
25 *147:A *145:A 5.6882e-06
26 *147:B *145:A 1.33022e-05
27 *5:21 *145:A 0
28 *35:8 *124:B 6.07405e-06
29 *35:19 *48:23 2.45021e-07
30 *35:57 *48:23 2.31409e-07
*RES
1 *192:Y *48:4 0.0172 
2 *48:4 *48:10 14.6842 
3 *48:10 *118:B 0.0344 
4 *48:10 *48:23 10.6323 
5 *48:23 *145:A 44.4567 
6 *48:23 *130:A 0.0172 
7 *48:4 *48:47 13.6146 
8 *48:47 *124:B 5.91748 
9 *48:47 *107:B2 20.8715 
*END

*D_NET *49 0.000425443
*CONN
*I *146:B I *D XOR2xp5_ASAP7_75t_R
*I *122:A I *D MAJIxp5_ASAP7_75t_L
*I *142:A2 I *D AOI22xp5_ASAP7_75t_SL
*I *132:A I *D MAJIxp5_ASAP7_75t_L
*I *115:B I *D NAND2xp5_ASAP7_75t_R
*I *193:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *146:B 7.0856e-06
2 *122:A 1.31412e-05
3 *142:A2 1.96488e-05
4 *132:A 1.1494e-05
5 *115:B 9.88652e-06
6 *193:Y 2.48815e-05
7 *49:31 3.11428e-05
8 *49:29 3.74204e-05
9 *49:16 4.75246e-05
10 *49:10 4.5326e-05
11 *115:B *146:A 3.61852e-06
12 *115:B *214:A 5.04414e-06
13 *142:A2 *142:A1 3.68565e-06
14 *114:B *49:29 3.89037e-06
15 *122:C *122:A 3.68287e-06
16 *122:C *132:A 0
17 *122:C *142:A2 0
18 *123:A *122:A 5.19475e-06
19 *133:C *132:A 2.70616e-05
20 *133:C *142:A2 1.84095e-05
21 *145:A *115:B 1.47841e-05
22 *5:32 *115:B 0
23 *5:32 *49:16 5.49212e-07
24 *36:33 *122:A 4.56559e-05
25 *36:33 *49:29 4.6315e-05
*RES
1 *193:Y *49:10 11.4925 
2 *49:10 *49:16 7.58977 
3 *49:16 *115:B 11.3149 
4 *49:16 *49:29 18.7189 
5 *49:29 *49:31 0.0172 
6 *49:31 *132:A 10.1147 
7 *49:31 *142:A2 14.8148 
8 *49:29 *122:A 14.4575 
9 *49:10 *146:B 3.77818 
*END

*D_NET *50 0.000394433
*CONN
*I *128:A I *D INVx8_ASAP7_75t_R
*I *120:B I *D MAJIxp5_ASAP7_75t_L
*I *146:A I *D XOR2xp5_ASAP7_75t_R
*I *111:A I *D NAND2xp5_ASAP7_75t_R
*I *194:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *128:A 3.22775e-06
2 *120:B 5.93389e-05
3 *146:A 2.80741e-05
4 *111:A 9.95306e-06
5 *194:Y 0
6 *50:32 9.52241e-05
7 *50:19 8.78304e-05
8 *50:4 3.70518e-05
9 *111:A *215:A 3.89037e-06
10 *120:B *70:75 1.62854e-06
11 *146:A *145:B 4.96929e-06
12 *146:A *70:75 0
13 *115:B *146:A 3.61852e-06
14 *120:A *120:B 3.96653e-06
15 *120:C *120:B 2.12481e-06
16 *133:C *120:B 1.62854e-06
17 *142:B2 *120:B 3.69423e-05
18 *145:A *146:A 2.83874e-06
19 *147:A *50:32 0
20 *147:B *146:A 1.67815e-06
21 *5:32 *146:A 0
22 *37:28 *120:B 1.04475e-05
*RES
1 *194:Y *50:4 0.0172 
2 *50:4 *111:A 5.62658 
3 *50:4 *50:19 10.1617 
4 *50:19 *146:A 22.0151 
5 *50:19 *50:32 13.3706 
6 *50:32 *120:B 37.9242 
7 *50:32 *128:A 1.62168 
*END

*D_NET *51 0.000354904
*CONN
*I *143:B I *D MAJIxp5_ASAP7_75t_L
*I *134:B I *D MAJIxp5_ASAP7_75t_L
*I *145:B I *D XOR2xp5_ASAP7_75t_R
*I *149:B I *D NAND2xp5_ASAP7_75t_R
*I *141:B I *D NOR3xp33_ASAP7_75t_L
*I *195:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *143:B 1.01503e-05
2 *134:B 0
3 *145:B 2.10719e-05
4 *149:B 1.05118e-05
5 *141:B 9.01397e-06
6 *195:Y 2.22565e-05
7 *51:31 6.50662e-05
8 *51:25 4.66645e-05
9 *51:21 3.17458e-05
10 *51:6 3.96839e-05
11 *145:B *148:A 0
12 *145:B *70:75 0
13 *51:31 *148:A 3.384e-05
14 *127:A *51:6 1.1364e-05
15 *134:A *143:B 9.6678e-06
16 *134:A *51:25 0
17 *134:C *51:25 2.74606e-06
18 *134:C *51:31 3.32579e-06
19 *141:C *141:B 0
20 *141:C *51:25 0
21 *143:C *143:B 3.68287e-06
22 *146:A *145:B 4.96929e-06
23 *148:B *141:B 8.33296e-06
24 *148:B *51:25 0
25 *148:B *51:31 0
26 *149:A *145:B 0
27 *5:32 *145:B 0
28 *38:35 *141:B 3.89037e-06
29 *38:39 *141:B 1.692e-05
30 *44:12 *51:25 0
*RES
1 *195:Y *51:6 14.4575 
2 *51:6 *141:B 9.00557 
3 *51:6 *51:21 4.81343 
4 *51:21 *51:25 11.2805 
5 *51:25 *51:31 26.5674 
6 *51:31 *149:B 5.90028 
7 *51:31 *145:B 14.1307 
8 *51:25 *134:B 0.0344 
9 *51:21 *143:B 8.03957 
*END

*D_NET *52 1.90607e-05
*CONN
*I *151:CI I *D FAx1_ASAP7_75t_R
*I *196:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *151:CI 8.41668e-06
2 *196:Y 8.41668e-06
3 *151:CI *159:A 2.22736e-06
4 *41:25 *151:CI 0
*RES
1 *196:Y *151:CI 6.80959 
*END

*D_NET *53 2.09236e-05
*CONN
*I *198:A I *D BUFx4_ASAP7_75t_SL
*I *154:CON O *D FAx1_ASAP7_75t_R
*CAP
1 *198:A 1.00584e-05
2 *154:CON 1.00584e-05
3 *198:A *212:A 0
4 *154:B *198:A 0
5 *154:CI *198:A 8.06799e-07
*RES
1 *154:CON *198:A 9.06226 
*END

*D_NET *54 0.000106825
*CONN
*I *199:A I *D BUFx4_ASAP7_75t_SL
*I *140:Y O *D NOR3xp33_ASAP7_75t_L
*CAP
1 *199:A 1.6166e-05
2 *140:Y 1.6166e-05
3 *199:A *202:A 5.17782e-06
4 *140:B *199:A 9.93857e-06
5 *140:C *199:A 1.45118e-05
6 *153:CI *199:A 0
7 *24:10 *199:A 3.03529e-05
8 *43:39 *199:A 1.45118e-05
*RES
1 *140:Y *199:A 18.2282 
*END

*D_NET *55 1.72654e-05
*CONN
*I *200:A I *D BUFx4_ASAP7_75t_SL
*I *134:Y O *D MAJIxp5_ASAP7_75t_L
*CAP
1 *200:A 8.63268e-06
2 *134:Y 8.63268e-06
*RES
1 *134:Y *200:A 4.84783 
*END

*D_NET *56 1.09395e-05
*CONN
*I *201:A I *D BUFx4_ASAP7_75t_SL
*I *107:Y O *D AOI22xp5_ASAP7_75t_SL
*CAP
1 *201:A 5.46974e-06
2 *107:Y 5.46974e-06
*RES
1 *107:Y *201:A 2.70852 
*END

*D_NET *57 0.000117683
*CONN
*I *202:A I *D BUFx4_ASAP7_75t_SL
*I *142:Y O *D AOI22xp5_ASAP7_75t_SL
*CAP
1 *202:A 4.48984e-05
2 *142:Y 4.48984e-05
3 *202:A *87:16 2.61188e-06
4 *142:B1 *202:A 7.54771e-06
5 *153:CI *202:A 1.25483e-05
6 *199:A *202:A 5.17782e-06
*RES
1 *142:Y *202:A 31.0543 
*END

*D_NET *58 4.22382e-05
*CONN
*I *203:A I *D BUFx4_ASAP7_75t_SL
*I *125:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *203:A 2.08625e-05
2 *125:Y 2.08625e-05
3 *203:A *91:10 5.13209e-07
*RES
1 *125:Y *203:A 9.38755 
*END

*D_NET *59 1.01862e-05
*CONN
*I *204:A I *D BUFx4_ASAP7_75t_SL
*I *123:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *204:A 3.18495e-06
2 *123:Y 3.18495e-06
3 *204:A *87:16 3.81627e-06
*RES
1 *123:Y *204:A 2.70852 
*END

*D_NET *60 9.23715e-06
*CONN
*I *205:A I *D BUFx4_ASAP7_75t_SL
*I *121:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *205:A 4.61858e-06
2 *121:Y 4.61858e-06
*RES
1 *121:Y *205:A 2.70852 
*END

*D_NET *61 1.11565e-05
*CONN
*I *206:A I *D BUFx4_ASAP7_75t_SL
*I *144:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *206:A 5.57826e-06
2 *144:Y 5.57826e-06
3 *206:A *191:A 0
4 *206:A *88:8 0
*RES
1 *144:Y *206:A 4.57413 
*END

*D_NET *62 4.29909e-05
*CONN
*I *207:A I *D BUFx4_ASAP7_75t_SL
*I *141:Y O *D NOR3xp33_ASAP7_75t_L
*CAP
1 *207:A 1.00266e-05
2 *141:Y 1.00266e-05
3 *38:35 *207:A 2.29378e-05
*RES
1 *141:Y *207:A 8.5916 
*END

*D_NET *63 7.90983e-06
*CONN
*I *208:A I *D BUFx4_ASAP7_75t_SL
*I *147:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *208:A 2.91016e-06
2 *147:Y 2.91016e-06
3 *208:A *142:A1 2.0895e-06
*RES
1 *147:Y *208:A 2.1737 
*END

*D_NET *64 2.23911e-05
*CONN
*I *159:A I *D INVx8_ASAP7_75t_R
*I *151:SN O *D FAx1_ASAP7_75t_R
*CAP
1 *159:A 1.00819e-05
2 *151:SN 1.00819e-05
3 *125:A *159:A 0
4 *151:CI *159:A 2.22736e-06
*RES
1 *151:SN *159:A 6.12192 
*END

*D_NET *65 3.64227e-05
*CONN
*I *160:A I *D INVx8_ASAP7_75t_R
*I *153:SN O *D FAx1_ASAP7_75t_R
*CAP
1 *160:A 1.82113e-05
2 *153:SN 1.82113e-05
3 *160:A *93:12 0
4 *154:CI *160:A 0
*RES
1 *153:SN *160:A 9.33087 
*END

*D_NET *66 1.84567e-05
*CONN
*I *209:A I *D BUFx4_ASAP7_75t_SL
*I *159:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *209:A 9.22837e-06
2 *159:Y 9.22837e-06
3 *209:A *91:10 0
*RES
1 *159:Y *209:A 5.55875 
*END

*D_NET *67 0.000152333
*CONN
*I *210:A I *D BUFx4_ASAP7_75t_SL
*I *152:SN O *D FAx1_ASAP7_75t_R
*CAP
1 *210:A 5.13113e-05
2 *152:SN 5.13113e-05
3 *210:A *189:A 2.27551e-05
4 *152:B *210:A 9.58178e-06
5 *153:CI *210:A 0
6 *42:6 *210:A 1.73741e-05
7 *43:12 *210:A 0
*RES
1 *152:SN *210:A 38.3912 
*END

*D_NET *68 1.11565e-05
*CONN
*I *211:A I *D BUFx4_ASAP7_75t_SL
*I *160:Y O *D INVx8_ASAP7_75t_R
*CAP
1 *211:A 5.57826e-06
2 *160:Y 5.57826e-06
*RES
1 *160:Y *211:A 4.57413 
*END

*D_NET *69 4.97062e-05
*CONN
*I *212:A I *D BUFx4_ASAP7_75t_SL
*I *154:SN O *D FAx1_ASAP7_75t_R
*CAP
1 *212:A 2.45785e-05
2 *154:SN 2.45785e-05
3 *154:B *212:A 5.49212e-07
4 *198:A *212:A 0
*RES
1 *154:SN *212:A 11.9767 
*END

*D_NET *70 0.000649865
*CONN
*I *108:B I *D NAND2xp5_ASAP7_75t_R
*I *148:A I *D NAND2xp5_ASAP7_75t_R
*I *142:A1 I *D AOI22xp5_ASAP7_75t_SL
*I *107:B1 I *D AOI22xp5_ASAP7_75t_SL
*I *117:B I *D NAND2xp5_ASAP7_75t_R
*I *114:A I *D NAND2xp5_ASAP7_75t_R
*I *110:A I *D INVx8_ASAP7_75t_R
*I *197:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 *108:B 0
2 *148:A 2.39188e-05
3 *142:A1 2.63894e-05
4 *107:B1 2.94357e-05
5 *117:B 9.0557e-06
6 *114:A 0
7 *110:A 2.05435e-05
8 *197:Y 0
9 *70:75 4.76987e-05
10 *70:62 8.57616e-05
11 *70:34 5.39516e-05
12 *70:28 6.24666e-05
13 *70:19 4.54782e-05
14 *70:4 5.46076e-05
15 *70:62 *96:18 0
16 *107:A2 *107:B1 3.73913e-06
17 *107:B2 *107:B1 1.09176e-05
18 *108:A *148:A 8.87763e-06
19 *112:A *148:A 9.30483e-06
20 *114:B *70:62 1.86925e-05
21 *116:A *70:28 0
22 *120:B *70:75 1.62854e-06
23 *132:B *70:62 0
24 *132:C *70:62 0
25 *133:C *142:A1 9.30483e-06
26 *133:C *70:62 0
27 *133:C *70:75 0
28 *142:A2 *142:A1 3.68565e-06
29 *145:A *70:34 1.94656e-06
30 *145:A *70:62 3.94432e-06
31 *145:A *70:75 5.37866e-07
32 *145:B *148:A 0
33 *145:B *70:75 0
34 *146:A *70:75 0
35 *147:A *70:62 6.72662e-07
36 *147:A *70:75 4.7055e-06
37 *148:B *148:A 1.25483e-05
38 *150:A *148:A 1.62312e-05
39 *150:B *148:A 0
40 *208:A *142:A1 2.0895e-06
41 *35:19 *117:B 4.50962e-06
42 *35:23 *107:B1 2.37122e-05
43 *35:23 *70:34 3.91501e-06
44 *35:57 *117:B 3.14543e-06
45 *35:57 *70:34 7.89271e-06
46 *35:57 *70:62 4.71596e-06
47 *37:28 *70:75 0
48 *51:31 *148:A 3.384e-05
*RES
1 *197:Y *70:4 0.0172 
2 *70:4 *110:A 9.31367 
3 *70:4 *70:19 14.4403 
4 *70:19 *114:A 0.0172 
5 *70:19 *70:28 4.83063 
6 *70:28 *70:34 11.5886 
7 *70:34 *117:B 6.80959 
8 *70:34 *107:B1 24.5722 
9 *70:28 *70:62 30.411 
10 *70:62 *142:A1 16.614 
11 *70:62 *70:75 17.4753 
12 *70:75 *148:A 23.871 
13 *70:75 *108:B 0.0172 
*END

*D_NET *71 1.97551e-05
*CONN
*I *213:A I *D BUFx4_ASAP7_75t_SL
*I *119:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *213:A 9.33223e-06
2 *119:Y 9.33223e-06
3 *48:10 *213:A 1.09067e-06
*RES
1 *119:Y *213:A 6.1786 
*END

*D_NET *72 0.000152029
*CONN
*I *214:A I *D BUFx4_ASAP7_75t_SL
*I *116:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *214:A 5.66672e-05
2 *116:Y 5.66672e-05
3 *214:A x[1] 6.95837e-06
4 *115:A *214:A 1.94746e-05
5 *115:B *214:A 5.04414e-06
6 *116:B *214:A 7.2178e-06
7 *5:32 *214:A 0
*RES
1 *116:Y *214:A 33.4263 
*END

*D_NET *73 0.000129911
*CONN
*I *215:A I *D BUFx4_ASAP7_75t_SL
*I *112:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *215:A 5.44707e-05
2 *112:Y 5.44707e-05
3 *215:A x[2] 9.61129e-06
4 *111:A *215:A 3.89037e-06
5 *112:A *215:A 0
6 *112:B *215:A 7.46759e-06
*RES
1 *112:Y *215:A 25.8821 
*END

*D_NET *74 9.0456e-05
*CONN
*I *216:A I *D BUFx4_ASAP7_75t_SL
*I *150:Y O *D NAND2xp5_ASAP7_75t_R
*CAP
1 *216:A 4.39443e-05
2 *150:Y 4.39443e-05
3 *216:A x[3] 7.84037e-07
4 *150:A *216:A 1.78333e-06
*RES
1 *150:Y *216:A 21.182 
*END

*D_NET *77 0.000260716
*CONN
*P b[1] I
*I *189:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 b[1] 4.66433e-05
2 *189:A 4.56359e-05
3 *77:11 9.22792e-05
4 *77:11 s[1] 2.09376e-05
5 *113:A *189:A 2.32885e-05
6 *113:A *77:11 9.17672e-06
7 *210:A *189:A 2.27551e-05
*RES
1 b[1] *77:11 22.9988 
2 *77:11 *189:A 29.4326 
*END

*D_NET *78 0.00016073
*CONN
*P b[2] I
*I *190:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 b[2] 4.51961e-05
2 *190:A 4.51961e-05
3 *190:A eq 3.59931e-05
4 *190:A k[1] 3.43448e-05
5 *190:A s[2] 0
6 *4:11 *190:A 0
7 *4:13 *190:A 0
*RES
1 b[2] *190:A 38.6819 
*END

*D_NET *79 0.000143459
*CONN
*P b[3] I
*I *191:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 b[3] 5.64143e-05
2 *191:A 5.64143e-05
3 *191:A co 0
4 *191:A m[3] 3.06304e-05
5 *156:A *191:A 0
6 *206:A *191:A 0
*RES
1 b[3] *191:A 47.7908 
*END

*D_NET *80 0.000102018
*CONN
*P c[0] I
*I *192:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 c[0] 4.28705e-05
2 *192:A 4.28705e-05
3 *192:A x[0] 1.62769e-05
4 *126:A *192:A 0
*RES
1 c[0] *192:A 23.5644 
*END

*D_NET *81 9.90906e-05
*CONN
*P c[1] I
*I *193:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 c[1] 4.79861e-05
2 *193:A 4.79861e-05
3 *193:A p 3.11836e-06
4 *193:A x[1] 0
*RES
1 c[1] *193:A 39.0261 
*END

*D_NET *82 9.45452e-05
*CONN
*P c[2] I
*I *194:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 c[2] 4.36111e-05
2 *194:A 4.36111e-05
3 *194:A p 7.32303e-06
4 *194:A x[2] 0
5 *194:A x[3] 0
6 *194:A *96:18 0
*RES
1 c[2] *194:A 24.0205 
*END

*D_NET *83 8.72031e-05
*CONN
*P c[3] I
*I *195:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 c[3] 4.36016e-05
2 *195:A 4.36016e-05
*RES
1 c[3] *195:A 22.8482 
*END

*D_NET *84 0.000108358
*CONN
*P ci I
*I *196:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 ci 3.56116e-05
2 *196:A 3.56116e-05
3 *196:A m[0] 4.41802e-06
4 *105:A *196:A 3.2717e-05
*RES
1 ci *196:A 24.1055 
*END

*D_NET *85 0.000123527
*CONN
*P sel I
*I *197:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 sel 6.1098e-05
2 *197:A 6.1098e-05
3 *197:A x[1] 1.33146e-06
*RES
1 sel *197:A 27.775 
*END

*D_NET *86 0.00013908
*CONN
*P co O
*I *198:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 co 6.86417e-05
2 *198:Y 6.86417e-05
3 co s[3] 1.79625e-06
4 *191:A co 0
*RES
1 *198:Y co 46.31 
*END

*D_NET *87 0.000283132
*CONN
*P eq O
*I *199:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 eq 1.93857e-05
2 *199:Y 6.04773e-05
3 *87:16 7.98629e-05
4 eq k[1] 4.68275e-05
5 *87:16 k[1] 0
6 *153:CI *87:16 0
7 *190:A eq 3.59931e-05
8 *202:A *87:16 2.61188e-06
9 *204:A *87:16 3.81627e-06
10 *36:12 *87:16 2.78257e-05
11 *43:12 *87:16 6.33206e-06
*RES
1 *199:Y *87:16 45.2775 
2 *87:16 eq 20.5013 
*END

*D_NET *88 0.000129977
*CONN
*P gt O
*I *200:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 gt 4.50548e-06
2 *200:Y 0
3 *88:8 6.47139e-05
4 *88:6 6.02084e-05
5 gt nz 0
6 *88:8 nz 0
7 *134:A *88:8 0
8 *206:A *88:8 0
9 *38:35 *88:8 0
10 *44:36 *88:8 5.49212e-07
*RES
1 *200:Y *88:6 0.0344 
2 *88:6 *88:8 50.4034 
3 *88:8 gt 1.53589 
*END

*D_NET *89 0.000199112
*CONN
*P k[0] O
*I *201:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 k[0] 6.06089e-06
2 *201:Y 0
3 *89:8 7.03829e-05
4 *89:6 6.4322e-05
5 *105:A k[0] 4.9368e-06
6 *125:A *89:8 3.04233e-05
7 *151:A *89:8 4.76924e-06
8 *35:34 *89:8 1.77032e-05
9 *41:25 *89:8 0
10 *42:12 *89:8 5.13209e-07
*RES
1 *201:Y *89:6 0.0344 
2 *89:6 *89:8 57.7245 
3 *89:8 k[0] 2.81596 
*END

*D_NET *90 0.000206918
*CONN
*P k[1] O
*I *202:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 k[1] 3.97603e-05
2 *202:Y 3.97603e-05
3 k[1] m[1] 3.78287e-05
4 eq k[1] 4.68275e-05
5 *190:A k[1] 3.43448e-05
6 *43:8 k[1] 8.39579e-06
7 *87:16 k[1] 0
*RES
1 *202:Y k[1] 44.3879 
*END

*D_NET *91 0.000185866
*CONN
*P m[0] O
*I *203:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 m[0] 2.03761e-05
2 *203:Y 5.46993e-05
3 *91:10 7.50753e-05
4 m[0] s[0] 2.35308e-05
5 *125:A *91:10 7.2538e-06
6 *196:A m[0] 4.41802e-06
7 *203:A *91:10 5.13209e-07
8 *209:A *91:10 0
*RES
1 *203:Y *91:10 47.8269 
2 *91:10 m[0] 11.9351 
*END

*D_NET *92 0.00012478
*CONN
*P m[1] O
*I *204:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 m[1] 4.34754e-05
2 *204:Y 4.34754e-05
3 k[1] m[1] 3.78287e-05
*RES
1 *204:Y m[1] 23.259 
*END

*D_NET *93 0.000214399
*CONN
*P m[2] O
*I *205:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 m[2] 1.82903e-05
2 *205:Y 6.97333e-05
3 *93:12 8.80236e-05
4 m[2] s[2] 3.83519e-05
5 *160:A *93:12 0
*RES
1 *205:Y *93:12 37.3141 
2 *93:12 m[2] 13.9061 
*END

*D_NET *94 0.000136839
*CONN
*P m[3] O
*I *206:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 m[3] 3.27881e-05
2 *206:Y 3.27881e-05
3 *106:A m[3] 4.0632e-05
4 *191:A m[3] 3.06304e-05
*RES
1 *206:Y m[3] 26.3947 
*END

*D_NET *95 8.77164e-05
*CONN
*P nz O
*I *207:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 nz 4.38582e-05
2 *207:Y 4.38582e-05
3 gt nz 0
4 *88:8 nz 0
*RES
1 *207:Y nz 25.9618 
*END

*D_NET *96 0.000253525
*CONN
*P p O
*I *208:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 p 7.08899e-06
2 *208:Y 0.000110208
3 *96:18 0.000117297
4 *133:C *96:18 8.48944e-06
5 *193:A p 3.11836e-06
6 *194:A p 7.32303e-06
7 *194:A *96:18 0
8 *70:62 *96:18 0
*RES
1 *208:Y *96:18 46.2588 
2 *96:18 p 5.1404 
*END

*D_NET *97 0.00015507
*CONN
*P s[0] O
*I *209:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 s[0] 6.57694e-05
2 *209:Y 6.57694e-05
3 m[0] s[0] 2.35308e-05
*RES
1 *209:Y s[0] 48.6516 
*END

*D_NET *98 0.000107973
*CONN
*P s[1] O
*I *210:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 s[1] 3.86676e-05
2 *210:Y 3.86676e-05
3 *113:A s[1] 9.6999e-06
4 *77:11 s[1] 2.09376e-05
*RES
1 *210:Y s[1] 23.5329 
*END

*D_NET *99 0.000105475
*CONN
*P s[2] O
*I *211:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 s[2] 3.25545e-05
2 *211:Y 3.25545e-05
3 m[2] s[2] 3.83519e-05
4 *190:A s[2] 0
5 *4:11 s[2] 2.01371e-06
*RES
1 *211:Y s[2] 20.834 
*END

*D_NET *100 0.000148751
*CONN
*P s[3] O
*I *212:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 s[3] 2.84031e-05
2 *212:Y 4.50744e-05
3 *100:10 7.34775e-05
4 co s[3] 1.79625e-06
*RES
1 *212:Y *100:10 40.5057 
2 *100:10 s[3] 13.6851 
*END

*D_NET *101 0.000130821
*CONN
*P x[0] O
*I *213:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 x[0] 4.26674e-05
2 *213:Y 4.26674e-05
3 *126:A x[0] 2.92092e-05
4 *192:A x[0] 1.62769e-05
*RES
1 *213:Y x[0] 33.3356 
*END

*D_NET *102 0.000133758
*CONN
*P x[1] O
*I *214:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 x[1] 6.27341e-05
2 *214:Y 6.27341e-05
3 *193:A x[1] 0
4 *197:A x[1] 1.33146e-06
5 *214:A x[1] 6.95837e-06
*RES
1 *214:Y x[1] 45.2386 
*END

*D_NET *103 0.000128294
*CONN
*P x[2] O
*I *215:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 x[2] 5.86755e-05
2 *215:Y 5.86755e-05
3 x[2] x[3] 1.33146e-06
4 *194:A x[2] 0
5 *215:A x[2] 9.61129e-06
*RES
1 *215:Y x[2] 45.3873 
*END

*D_NET *104 0.000120893
*CONN
*P x[3] O
*I *216:Y O *D BUFx4_ASAP7_75t_SL
*CAP
1 x[3] 5.93889e-05
2 *216:Y 5.93889e-05
3 x[2] x[3] 1.33146e-06
4 *149:A x[3] 0
5 *150:B x[3] 0
6 *194:A x[3] 0
7 *216:A x[3] 7.84037e-07
*RES
1 *216:Y x[3] 30.3969 
*END
