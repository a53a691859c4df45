// Gate-level netlist for the delay-calculator gate (icmil/gates/dcalc.py) over every cell of the
// Icmil specification's first list ([cells] first_list): the netlist the gate uses for a library
// holding all nine cells (the TT libraries).
// Arc kinds: unconditional arcs (INVx8, NAND2, NOR3, OR2, BUFx4), `when` arcs and default arcs
// (AOI22: three states per pin; MAJI and FAx1 CON: two; XOR2: two; FAx1 SN: four), non_unate
// default arcs (XOR2, FAx1 SN). FAx1 drives both outputs: CON (n7) and SN (n8) each feed u8 and
// u10. Every cell drives and receives; n1 and n2 have fanout 3, n3, n4, n5, n7 and n8 fanout 2;
// y1 (BUFx4) and y2 (NAND2) are primary outputs.
module dcalc_all_cells (a, b, c, d, e, y1, y2);
  input a, b, c, d, e;
  output y1, y2;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;

  INVx8_ASAP7_75t_R     u1  (.A(a),  .Y(n1));
  NAND2xp5_ASAP7_75t_R  u2  (.A(n1), .B(b),  .Y(n2));
  NOR3xp33_ASAP7_75t_L  u3  (.A(n2), .B(c),  .C(n1), .Y(n3));
  AOI22xp5_ASAP7_75t_SL u4  (.A1(n1), .A2(n2), .B1(n3), .B2(d), .Y(n4));
  XOR2xp5_ASAP7_75t_R   u5  (.A(n4), .B(n2), .Y(n5));
  MAJIxp5_ASAP7_75t_L   u6  (.A(n5), .B(n3), .C(e), .Y(n6));
  FAx1_ASAP7_75t_R      u7  (.A(n6), .B(n4), .CI(n5), .CON(n7), .SN(n8));
  OR2x2_ASAP7_75t_R     u8  (.A(n7), .B(n8), .Y(n9));
  BUFx4_ASAP7_75t_SL    u9  (.A(n9), .Y(y1));
  NAND2xp5_ASAP7_75t_R  u10 (.A(n8), .B(n7), .Y(y2));
endmodule
