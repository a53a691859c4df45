// Gate-level netlist of the hand-written SPEF tests/cases/spef_small.spef (issue 10: OpenSTA's
// read_spef in the sta_read gate, the calculator's SPEF reader and the dcalc gate with wires).
// Cells: the six that CI builds at every corner (the Icmil specification's [ci]
// fresh_sample_FF_SS and the inverter and buffer of icmil.unmet.MAPPING_CELLS), so that the SPEF
// is read with every corner's library. Arc kinds: unconditional (INVx8, NAND2, BUFx4), `when` and
// default arcs (AOI22, XOR2, FAx1), non_unate default arcs (XOR2, FAx1 SN); FAx1 drives two nets.
// Two bus ports (d[1:0] in, y[1:0] out), whose bits the SPEF names d[0], d[1], y[0], y[1].
// n2 is the long net (about 2.9 fF, 1.2 kOhm from its driver to its farthest receiver) with
// fanout 3; d[1] is a long input net; n2 and n3, and n5 and n6, are coupled (each coupling
// capacitor listed in the sections of both nets).
module spef_small (a, b, c, d, y);
  input a, b, c;
  input [1:0] d;
  output [1:0] y;
  wire n1, n2, n3, n4, n5, n6, n7;

  INVx8_ASAP7_75t_R     u1 (.A(a),  .Y(n1));
  NAND2xp5_ASAP7_75t_R  u2 (.A(n1), .B(b), .Y(n2));
  AOI22xp5_ASAP7_75t_SL u3 (.A1(n1), .A2(n2), .B1(c), .B2(d[0]), .Y(n3));
  XOR2xp5_ASAP7_75t_R   u4 (.A(n3), .B(n2), .Y(n4));
  FAx1_ASAP7_75t_R      u5 (.A(n4), .B(n3), .CI(d[1]), .CON(n5), .SN(n6));
  NAND2xp5_ASAP7_75t_R  u6 (.A(n5), .B(n6), .Y(n7));
  BUFx4_ASAP7_75t_SL    u7 (.A(n7), .Y(y[0]));
  XOR2xp5_ASAP7_75t_R   u8 (.A(n6), .B(n2), .Y(y[1]));
endmodule
