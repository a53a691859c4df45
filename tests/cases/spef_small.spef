*SPEF "ieee 1481-1999"
*DESIGN "spef_small"
*DATE "hand-written"
*VENDOR "Icmil"
*PROGRAM "hand-written for tests/cases/spef_small.v"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Parasitics of tests/cases/spef_small.v, written by hand in the form the flow's extractor
// (OpenRCX) writes: a name map, the ports, one *D_NET per net with its connections, ground and
// coupling capacitors and resistors; units 1 ns, 1 pF, 1 ohm. Each net is an RC tree from its
// driver; each coupling capacitor is listed in the sections of both nets it joins. A net's
// total (on its *D_NET line) is the sum of its ground and coupling capacitors.

*NAME_MAP
*1 a
*2 b
*3 c
*4 d[0]
*5 d[1]
*6 y[0]
*7 y[1]
*8 n1
*9 n2
*10 n3
*11 n4
*12 n5
*13 n6
*14 n7
*21 u1
*22 u2
*23 u3
*24 u4
*25 u5
*26 u6
*27 u7
*28 u8

*PORTS
*1 I
*2 I
*3 I
*4 I
*5 I
*6 O
*7 O

*D_NET *1 0.00034
*CONN
*P *1 I *C 0.000 1.080
*I *21:A I *C 1.024 2.160 *L 0.000501 *D INVx8_ASAP7_75t_R
*CAP
1 *1 4e-05
2 *1:1 0.00022
3 *21:A 8e-05
*RES
1 *1 *1:1 35.2
2 *1:1 *21:A 18.6
*END

*D_NET *2 0.00024
*CONN
*P *2 I
*I *22:B I *D NAND2xp5_ASAP7_75t_R
*CAP
1 *2 3e-05
2 *2:1 0.00015
3 *22:B 6e-05
*RES
1 *2 *2:1 22.0
2 *2:1 *22:B 14.5
*END

*D_NET *3 0.00017
*CONN
*P *3 I
*I *23:B1 I *D AOI22xp5_ASAP7_75t_SL
*CAP
1 *3:1 0.00012
2 *23:B1 5e-05
*RES
1 *3 *3:1 20.0
2 *3:1 *23:B1 9.5
*END

*D_NET *4 0.00024
*CONN
*P *4 I
*I *23:B2 I *D AOI22xp5_ASAP7_75t_SL
*CAP
1 *4:1 0.0002
2 *23:B2 4e-05
*RES
1 *4 *4:1 31.0
2 *4:1 *23:B2 12.0
*END

*D_NET *5 0.00095
*CONN
*P *5 I
*I *25:CI I *D FAx1_ASAP7_75t_R
*CAP
1 *5:1 0.0004
2 *5:2 0.0005
3 *25:CI 5e-05
*RES
1 *5 *5:1 150.0
2 *5:1 *5:2 300.0
3 *5:2 *25:CI 20.0
*END

*D_NET *8 0.00071
*CONN
*I *21:Y O *D INVx8_ASAP7_75t_R
*I *22:A I *D NAND2xp5_ASAP7_75t_R
*I *23:A1 I *D AOI22xp5_ASAP7_75t_SL
*CAP
1 *21:Y 6e-05
2 *8:1 0.00025
3 *8:2 0.0003
4 *22:A 5e-05
5 *23:A1 5e-05
*RES
1 *21:Y *8:1 30.0
2 *8:1 *8:2 120.0
3 *8:2 *22:A 15.0
4 *8:1 *23:A1 60.0
*END

*D_NET *9 0.00296
*CONN
*I *22:Y O *D NAND2xp5_ASAP7_75t_R
*I *23:A2 I *D AOI22xp5_ASAP7_75t_SL
*I *24:B I *D XOR2xp5_ASAP7_75t_R
*I *28:B I *D XOR2xp5_ASAP7_75t_R
*CAP
1 *22:Y 8e-05
2 *9:1 0.0006
3 *9:2 0.0008
4 *9:3 0.0007
5 *9:4 0.0005
6 *23:A2 5e-05
7 *24:B 5e-05
8 *28:B 6e-05
9 *9:2 *10:1 0.00012
*RES
1 *22:Y *9:1 80.0
2 *9:1 *9:2 400.0
3 *9:2 *23:A2 25.0
4 *9:2 *9:3 350.0
5 *9:3 *24:B 20.0
6 *9:3 *9:4 300.0
7 *9:4 *28:B 18.0
*END

*D_NET *10 0.0008
*CONN
*I *23:Y O *D AOI22xp5_ASAP7_75t_SL
*I *24:A I *D XOR2xp5_ASAP7_75t_R
*I *25:B I *D FAx1_ASAP7_75t_R
*CAP
1 *23:Y 5e-05
2 *10:1 0.0003
3 *10:2 0.00025
4 *24:A 4e-05
5 *25:B 4e-05
6 *9:2 *10:1 0.00012
*RES
1 *23:Y *10:1 45.0
2 *10:1 *24:A 90.0
3 *10:1 *10:2 160.0
4 *10:2 *25:B 12.0
*END

*D_NET *11 0.00029
*CONN
*I *24:Y O *D XOR2xp5_ASAP7_75t_R
*I *25:A I *D FAx1_ASAP7_75t_R
*CAP
1 *24:Y 4e-05
2 *11:1 0.0002
3 *25:A 5e-05
*RES
1 *24:Y *11:1 40.0
2 *11:1 *25:A 35.0
*END

*D_NET *12 0.00044
*CONN
*I *25:CON O *D FAx1_ASAP7_75t_R
*I *26:A I *D NAND2xp5_ASAP7_75t_R
*CAP
1 *25:CON 4e-05
2 *12:1 0.00026
3 *26:A 5e-05
4 *12:1 *13:1 9e-05
*RES
1 *25:CON *12:1 50.0
2 *12:1 *26:A 65.0
*END

*D_NET *13 0.00047
*CONN
*I *25:SN O *D FAx1_ASAP7_75t_R
*I *26:B I *D NAND2xp5_ASAP7_75t_R
*I *28:A I *D XOR2xp5_ASAP7_75t_R
*CAP
1 *25:SN 4e-05
2 *13:1 0.00024
3 *26:B 5e-05
4 *28:A 5e-05
5 *12:1 *13:1 9e-05
*RES
1 *25:SN *13:1 48.0
2 *13:1 *26:B 72.0
3 *13:1 *28:A 58.0
*END

*D_NET *14 0.00019
*CONN
*I *26:Y O *D NAND2xp5_ASAP7_75t_R
*I *27:A I *D BUFx4_ASAP7_75t_SL
*CAP
1 *26:Y 3e-05
2 *14:1 0.00012
3 *27:A 4e-05
*RES
1 *26:Y *14:1 22.0
2 *14:1 *27:A 30.0
*END

*D_NET *6 0.00176
*CONN
*I *27:Y O *D BUFx4_ASAP7_75t_SL
*P *6 O
*CAP
1 *27:Y 6e-05
2 *6:1 0.0007
3 *6:2 0.0009
4 *6 0.0001
*RES
1 *27:Y *6:1 60.0
2 *6:1 *6:2 250.0
3 *6:2 *6 90.0
*END

*D_NET *7 0.00029
*CONN
*I *28:Y O *D XOR2xp5_ASAP7_75t_R
*P *7 O
*CAP
1 *28:Y 3e-05
2 *7:1 0.00021
3 *7 5e-05
*RES
1 *28:Y *7:1 33.0
2 *7:1 *7 44.0
*END
