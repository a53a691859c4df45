// Small gate-level netlist for the delay-calculator gate (icmil/gates/dcalc.py).
// Each of the three cells both drives and receives; n1 has fanout 3, n2, n3 and n4 fanout 2;
// y1 (INVx8), y2 (OR2) and y3 (NAND2) are primary outputs.
module dcalc_small (a, b, c, y1, y2, y3);
  input a, b, c;
  output y1, y2, y3;
  wire n1, n2, n3, n4;

  INVx8_ASAP7_75t_R    u1 (.A(a),  .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(b),  .Y(n2));
  OR2x2_ASAP7_75t_R    u3 (.A(c),  .B(n1), .Y(n3));
  NAND2xp5_ASAP7_75t_R u4 (.A(n2), .B(n3), .Y(n4));
  INVx8_ASAP7_75t_R    u5 (.A(n4), .Y(y1));
  OR2x2_ASAP7_75t_R    u6 (.A(n4), .B(n2), .Y(y2));
  NAND2xp5_ASAP7_75t_R u7 (.A(n3), .B(n1), .Y(y3));
endmodule
