// Gate-level netlist for the delay-calculator gate (icmil/gates/dcalc.py) over the cells CI builds at
// FF and SS: the four of the Icmil specification's [ci] fresh_sample_FF_SS (NAND2xp5, AOI22xp5,
// XOR2xp5, FAx1) and the inverter and buffer that Yosys's ABC needs to map (INVx8, BUFx4). The gate
// uses it for a library holding these cells but not all nine (the FF and SS libraries of CI), and
// the multi-corner session uses it when every corner's library holds them.
// Arc kinds: unconditional (NAND2), `when` and default (AOI22, XOR2, FAx1 CON and SN), non_unate
// default (XOR2, FAx1 SN). FAx1 drives both outputs: CON (n4) and SN (n5) each feed u5, u6 and u7.
// Every cell drives and receives; y1 (NAND2), y2 (XOR2), y3 (AOI22) and y4 (BUFx4) are primary
// outputs; INVx8 (u8) is driven by XOR2 u3 and drives BUFx4 (u9).
module dcalc_sample_ff_ss (a, b, c, d, e, y1, y2, y3, y4);
  input a, b, c, d, e;
  output y1, y2, y3, y4;
  wire n1, n2, n3, n4, n5, n6;

  NAND2xp5_ASAP7_75t_R  u1 (.A(a),  .B(b),  .Y(n1));
  AOI22xp5_ASAP7_75t_SL u2 (.A1(n1), .A2(c), .B1(d), .B2(a), .Y(n2));
  XOR2xp5_ASAP7_75t_R   u3 (.A(n2), .B(n1), .Y(n3));
  FAx1_ASAP7_75t_R      u4 (.A(n3), .B(n2), .CI(e), .CON(n4), .SN(n5));
  NAND2xp5_ASAP7_75t_R  u5 (.A(n4), .B(n5), .Y(y1));
  XOR2xp5_ASAP7_75t_R   u6 (.A(n5), .B(n4), .Y(y2));
  AOI22xp5_ASAP7_75t_SL u7 (.A1(n4), .A2(n5), .B1(n3), .B2(n1), .Y(y3));
  INVx8_ASAP7_75t_R     u8 (.A(n3), .Y(n6));
  BUFx4_ASAP7_75t_SL    u9 (.A(n6), .Y(y4));
endmodule
