*SPEF "IEEE 1481-1998"
*DESIGN "icmil_wired_path"
*DATE "hand-written"
*VENDOR "Icmil"
*PROGRAM "hand-written for tests/cases/wired_path.v"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Parasitics of tests/cases/wired_path.v, written by hand in the form the flow's extractor
// (OpenRCX) writes: units 1 ns, 1 pF, 1 ohm; a name map; one *D_NET per net of the path with its
// connections, ground capacitors, resistors (an RC tree from the driver) and, between w2 and w3,
// one coupling capacitor listed in the sections of both nets. Each *D_NET's total is the sum of
// its capacitors.

*NAME_MAP
*1 in_w
*2 w1
*3 w2
*4 w3
*5 out_w
*6 ub1
*7 ub2
*8 ub3
*9 ub4
*10 fw1
*11 fw3a
*12 fw3b

*PORTS
*1 I
*5 O

*D_NET *1 0.00062
*CONN
*P *1 I
*I *6:A I *L 0.00059
*CAP
1 *1 0.00008
2 *1:1 0.00026
3 *1:2 0.00021
4 *6:A 0.00007
*RES
1 *1 *1:1 24.0
2 *1:1 *1:2 38.5
3 *1:2 *6:A 17.2
*END

*D_NET *2 0.00131
*CONN
*I *6:Y O *D BUFx4_ASAP7_75t_SL
*I *7:A I *L 0.00057
*I *10:A I *L 0.0053
*CAP
1 *6:Y 0.00009
2 *2:1 0.00034
3 *2:2 0.00029
4 *2:3 0.00031
5 *7:A 0.00006
6 *10:A 0.00022
*RES
1 *6:Y *2:1 21.0
2 *2:1 *2:2 46.0
3 *2:2 *7:A 33.0
4 *2:2 *2:3 52.0
5 *2:3 *10:A 18.0
*END

*D_NET *3 0.00079
*CONN
*I *7:Y O *D NAND2xp5_ASAP7_75t_R
*I *8:A I *L 0.0053
*CAP
1 *7:Y 0.00005
2 *3:1 0.00027
3 *3:2 0.00023
4 *3:2 *4:2 0.00008
5 *8:A 0.00016
*RES
1 *7:Y *3:1 29.0
2 *3:1 *3:2 64.0
3 *3:2 *8:A 41.0
*END

*D_NET *4 0.00147
*CONN
*I *8:Y O *D INVx8_ASAP7_75t_R
*I *9:A I *L 0.00108
*I *11:A I *L 0.0053
*I *12:A I *L 0.0053
*CAP
1 *8:Y 0.00011
2 *4:1 0.00024
3 *4:2 0.00026
4 *4:2 *3:2 0.00008
5 *9:A 0.00009
6 *11:A 0.00024
7 *4:3 0.00029
8 *12:A 0.00016
*RES
1 *8:Y *4:1 17.0
2 *4:1 *4:2 35.0
3 *4:2 *9:A 48.0
4 *4:1 *11:A 26.0
5 *4:1 *4:3 39.0
6 *4:3 *12:A 23.0
*END

*D_NET *5 0.00071
*CONN
*P *5 O
*I *9:Y O *D XOR2xp5_ASAP7_75t_R
*CAP
1 *9:Y 0.00006
2 *5:1 0.00025
3 *5:2 0.00028
4 *5 0.00012
*RES
1 *9:Y *5:1 31.0
2 *5:1 *5:2 57.0
3 *5:2 *5 22.0
*END
