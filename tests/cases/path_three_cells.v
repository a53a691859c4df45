// Icmil timed paths built from the three cells INVx8, NAND2xp5 and OR2x2 (all _ASAP7_75t_R).
// Side inputs are tied to their non-controlling value through primary inputs held constant:
// tie_hi (1) on NAND2 side inputs, tie_lo (0) on OR2 side inputs.
// icmil/gates/timed_path.py reads the comment lines below that start with icmil-hold (a primary
// input held at 0 or 1: set_case_analysis in OpenSTA, a DC source in SPICE) and icmil-path
// (NAME INPUT OUTPUT: a timed path from a primary input to a primary output).
// icmil-hold tie_hi 1
// icmil-hold tie_lo 0
// icmil-path a in_a out_a
// icmil-path b in_b out_b
// icmil-path c in_c out_c
module icmil_paths (in_a, in_b, in_c, tie_hi, tie_lo, out_a, out_b, out_c);
  input in_a, in_b, in_c, tie_hi, tie_lo;
  output out_a, out_b, out_c;
  wire a1, a2, a3, b1, b2, c1, c2, c3;

  // path a: INVx8 -> NAND2xp5 (A) -> OR2x2 (A) -> INVx8 -> out_a
  INVx8_ASAP7_75t_R    ua1 (.A(in_a), .Y(a1));
  NAND2xp5_ASAP7_75t_R ua2 (.A(a1), .B(tie_hi), .Y(a2));
  OR2x2_ASAP7_75t_R    ua3 (.A(a2), .B(tie_lo), .Y(a3));
  INVx8_ASAP7_75t_R    ua4 (.A(a3), .Y(out_a));

  // path b: NAND2xp5 (B) -> INVx8 -> OR2x2 (B) -> out_b
  NAND2xp5_ASAP7_75t_R ub1 (.A(tie_hi), .B(in_b), .Y(b1));
  INVx8_ASAP7_75t_R    ub2 (.A(b1), .Y(b2));
  OR2x2_ASAP7_75t_R    ub3 (.A(tie_lo), .B(b2), .Y(out_b));

  // path c: INVx8 -> INVx8 -> OR2x2 (A) -> NAND2xp5 (B) -> out_c
  INVx8_ASAP7_75t_R    uc1 (.A(in_c), .Y(c1));
  INVx8_ASAP7_75t_R    uc2 (.A(c1), .Y(c2));
  OR2x2_ASAP7_75t_R    uc3 (.A(c2), .B(tie_lo), .Y(c3));
  NAND2xp5_ASAP7_75t_R uc4 (.A(tie_hi), .B(c3), .Y(out_c));
endmodule
