module icmil_dp4 (ci,
    co,
    eq,
    gt,
    nz,
    p,
    sel,
    a,
    b,
    c,
    k,
    m,
    s,
    x);
 input ci;
 output co;
 output eq;
 output gt;
 output nz;
 output p;
 input sel;
 input [3:0] a;
 input [3:0] b;
 input [3:0] c;
 output [1:0] k;
 output [3:0] m;
 output [3:0] s;
 output [3:0] x;

 wire _02_;
 wire _04_;
 wire _05_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire _20_;
 wire _21_;
 wire _22_;
 wire _23_;
 wire _24_;
 wire _25_;
 wire _26_;
 wire _27_;
 wire _28_;
 wire _29_;
 wire _30_;
 wire _31_;
 wire a1_n;
 wire a3_n;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire b1_n;
 wire b3_n;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire c1_n;
 wire c2;
 wire c3_n;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire s0_n;
 wire s2_n;
 wire net26;
 wire net27;
 wire net28;
 wire net29;
 wire net14;
 wire net30;
 wire net31;
 wire net32;
 wire net33;

 AOI22xp5_ASAP7_75t_SL _34_ (.A1(net1),
    .A2(net7),
    .B1(net14),
    .B2(net9),
    .Y(net18));
 NAND2xp5_ASAP7_75t_R _35_ (.A(net3),
    .B(net14),
    .Y(_02_));
 INVx8_ASAP7_75t_R _37_ (.A(net14),
    .Y(_04_));
 NAND2xp5_ASAP7_75t_R _38_ (.A(net11),
    .B(_04_),
    .Y(_05_));
 NAND2xp5_ASAP7_75t_R _39_ (.A(_02_),
    .B(_05_),
    .Y(net32));
 NAND2xp5_ASAP7_75t_R _41_ (.A(net14),
    .B(net2),
    .Y(_07_));
 NAND2xp5_ASAP7_75t_R _42_ (.A(_04_),
    .B(net10),
    .Y(_08_));
 NAND2xp5_ASAP7_75t_R _43_ (.A(_07_),
    .B(_08_),
    .Y(net31));
 NAND2xp5_ASAP7_75t_R _44_ (.A(net1),
    .B(net14),
    .Y(_09_));
 NAND2xp5_ASAP7_75t_R _45_ (.A(_04_),
    .B(net9),
    .Y(_10_));
 NAND2xp5_ASAP7_75t_R _46_ (.A(_09_),
    .B(_10_),
    .Y(net30));
 MAJIxp5_ASAP7_75t_L _47_ (.A(net7),
    .B(net11),
    .C(net3),
    .Y(_11_));
 INVx8_ASAP7_75t_R _48_ (.A(_11_),
    .Y(net22));
 MAJIxp5_ASAP7_75t_L _49_ (.A(net10),
    .B(net2),
    .C(net6),
    .Y(_12_));
 INVx8_ASAP7_75t_R _50_ (.A(_12_),
    .Y(net21));
 MAJIxp5_ASAP7_75t_L _51_ (.A(net1),
    .B(net9),
    .C(net5),
    .Y(_13_));
 INVx8_ASAP7_75t_R _52_ (.A(_13_),
    .Y(net20));
 INVx8_ASAP7_75t_R _54_ (.A(net4),
    .Y(_15_));
 INVx8_ASAP7_75t_R _55_ (.A(net11),
    .Y(_16_));
 INVx8_ASAP7_75t_R _56_ (.A(net2),
    .Y(_17_));
 INVx8_ASAP7_75t_R _57_ (.A(net9),
    .Y(_18_));
 NAND2xp5_ASAP7_75t_R _58_ (.A(net1),
    .B(_18_),
    .Y(_19_));
 MAJIxp5_ASAP7_75t_L _59_ (.A(net10),
    .B(_17_),
    .C(_19_),
    .Y(_20_));
 MAJIxp5_ASAP7_75t_L _60_ (.A(_16_),
    .B(net3),
    .C(_20_),
    .Y(_21_));
 MAJIxp5_ASAP7_75t_L _61_ (.A(_15_),
    .B(net12),
    .C(_21_),
    .Y(net17));
 XOR2xp5_ASAP7_75t_R _62_ (.A(net4),
    .B(net8),
    .Y(_22_));
 XOR2xp5_ASAP7_75t_R _63_ (.A(net1),
    .B(net5),
    .Y(_23_));
 OR2x2_ASAP7_75t_R _64_ (.A(_22_),
    .B(_23_),
    .Y(_24_));
 XOR2xp5_ASAP7_75t_R _65_ (.A(net2),
    .B(net6),
    .Y(_25_));
 XOR2xp5_ASAP7_75t_R _66_ (.A(net7),
    .B(net3),
    .Y(_26_));
 NOR3xp33_ASAP7_75t_L _67_ (.A(_24_),
    .B(_25_),
    .C(_26_),
    .Y(net16));
 NOR3xp33_ASAP7_75t_L _68_ (.A(net4),
    .B(net12),
    .C(net8),
    .Y(net24));
 AOI22xp5_ASAP7_75t_SL _69_ (.A1(net14),
    .A2(net10),
    .B1(net2),
    .B2(net8),
    .Y(net19));
 MAJIxp5_ASAP7_75t_L _70_ (.A(net4),
    .B(net12),
    .C(net8),
    .Y(_27_));
 INVx8_ASAP7_75t_R _71_ (.A(_27_),
    .Y(net23));
 XOR2xp5_ASAP7_75t_R _72_ (.A(net9),
    .B(net12),
    .Y(_28_));
 XOR2xp5_ASAP7_75t_R _73_ (.A(net11),
    .B(net10),
    .Y(_29_));
 XOR2xp5_ASAP7_75t_R _74_ (.A(_28_),
    .B(_29_),
    .Y(net25));
 NAND2xp5_ASAP7_75t_R _75_ (.A(net14),
    .B(net4),
    .Y(_30_));
 NAND2xp5_ASAP7_75t_R _76_ (.A(_04_),
    .B(net12),
    .Y(_31_));
 NAND2xp5_ASAP7_75t_R _77_ (.A(_30_),
    .B(_31_),
    .Y(net33));
 BUFx4_ASAP7_75t_SL input1 (.A(a[0]),
    .Y(net1));
 BUFx4_ASAP7_75t_SL input10 (.A(c[1]),
    .Y(net10));
 BUFx4_ASAP7_75t_SL input11 (.A(c[2]),
    .Y(net11));
 BUFx4_ASAP7_75t_SL input12 (.A(c[3]),
    .Y(net12));
 BUFx4_ASAP7_75t_SL input13 (.A(ci),
    .Y(net13));
 BUFx4_ASAP7_75t_SL input14 (.A(sel),
    .Y(net14));
 BUFx4_ASAP7_75t_SL input2 (.A(a[1]),
    .Y(net2));
 BUFx4_ASAP7_75t_SL input3 (.A(a[2]),
    .Y(net3));
 BUFx4_ASAP7_75t_SL input4 (.A(a[3]),
    .Y(net4));
 BUFx4_ASAP7_75t_SL input5 (.A(b[0]),
    .Y(net5));
 BUFx4_ASAP7_75t_SL input6 (.A(b[1]),
    .Y(net6));
 BUFx4_ASAP7_75t_SL input7 (.A(b[2]),
    .Y(net7));
 BUFx4_ASAP7_75t_SL input8 (.A(b[3]),
    .Y(net8));
 BUFx4_ASAP7_75t_SL input9 (.A(c[0]),
    .Y(net9));
 BUFx4_ASAP7_75t_SL output15 (.A(net15),
    .Y(co));
 BUFx4_ASAP7_75t_SL output16 (.A(net16),
    .Y(eq));
 BUFx4_ASAP7_75t_SL output17 (.A(net17),
    .Y(gt));
 BUFx4_ASAP7_75t_SL output18 (.A(net18),
    .Y(k[0]));
 BUFx4_ASAP7_75t_SL output19 (.A(net19),
    .Y(k[1]));
 BUFx4_ASAP7_75t_SL output20 (.A(net20),
    .Y(m[0]));
 BUFx4_ASAP7_75t_SL output21 (.A(net21),
    .Y(m[1]));
 BUFx4_ASAP7_75t_SL output22 (.A(net22),
    .Y(m[2]));
 BUFx4_ASAP7_75t_SL output23 (.A(net23),
    .Y(m[3]));
 BUFx4_ASAP7_75t_SL output24 (.A(net24),
    .Y(nz));
 BUFx4_ASAP7_75t_SL output25 (.A(net25),
    .Y(p));
 BUFx4_ASAP7_75t_SL output26 (.A(net26),
    .Y(s[0]));
 BUFx4_ASAP7_75t_SL output27 (.A(net27),
    .Y(s[1]));
 BUFx4_ASAP7_75t_SL output28 (.A(net28),
    .Y(s[2]));
 BUFx4_ASAP7_75t_SL output29 (.A(net29),
    .Y(s[3]));
 BUFx4_ASAP7_75t_SL output30 (.A(net30),
    .Y(x[0]));
 BUFx4_ASAP7_75t_SL output31 (.A(net31),
    .Y(x[1]));
 BUFx4_ASAP7_75t_SL output32 (.A(net32),
    .Y(x[2]));
 BUFx4_ASAP7_75t_SL output33 (.A(net33),
    .Y(x[3]));
 FAx1_ASAP7_75t_R u_fa0 (.SN(s0_n),
    .A(net1),
    .B(net5),
    .CI(net13),
    .CON(c1_n));
 FAx1_ASAP7_75t_R u_fa1 (.SN(net27),
    .A(a1_n),
    .B(b1_n),
    .CI(c1_n),
    .CON(c2));
 FAx1_ASAP7_75t_R u_fa2 (.SN(s2_n),
    .A(net3),
    .B(net7),
    .CI(c2),
    .CON(c3_n));
 FAx1_ASAP7_75t_R u_fa3 (.SN(net29),
    .A(a3_n),
    .B(b3_n),
    .CI(c3_n),
    .CON(net15));
 INVx8_ASAP7_75t_R u_inv_a1 (.A(net2),
    .Y(a1_n));
 INVx8_ASAP7_75t_R u_inv_a3 (.A(net4),
    .Y(a3_n));
 INVx8_ASAP7_75t_R u_inv_b1 (.A(net6),
    .Y(b1_n));
 INVx8_ASAP7_75t_R u_inv_b3 (.A(net8),
    .Y(b3_n));
 INVx8_ASAP7_75t_R u_inv_s0 (.A(s0_n),
    .Y(net26));
 INVx8_ASAP7_75t_R u_inv_s2 (.A(s2_n),
    .Y(net28));
endmodule
