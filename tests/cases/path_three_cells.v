// Icmil timed path a, built from INVx8, NAND2xp5 and OR2x2 (all _ASAP7_75t_R). Its first and last
// INVx8 stages drive loads below INVx8's index_2 range (0.4-0.5 fF and the 3 fF output load
// against 5.76 fF): the path is outside its grid (Icmil specification, [accuracy]
// timed_path_scope), timed and reported on every run and listed with its error, not gated.
// Side inputs are held through primary inputs: tie_hi (1) on the NAND2 side input, tie_lo (0)
// on the OR2 side input. icmil/reference/path.py reads the comment lines below: a line
// "icmil-hold PORT VALUE" holds a primary input at 0 or 1, a line "icmil-path NAME INPUT OUTPUT"
// names a timed path from a primary input to a primary output.
// icmil-hold tie_hi 1
// icmil-hold tie_lo 0
// icmil-path a in_a out_a
module icmil_paths (in_a, tie_hi, tie_lo, out_a);
  input in_a, tie_hi, tie_lo;
  output out_a;
  wire a1, a2, a3;

  // path a: INVx8 -> NAND2xp5 (A) -> OR2x2 (A) -> INVx8 -> out_a
  INVx8_ASAP7_75t_R    ua1 (.A(in_a), .Y(a1));
  NAND2xp5_ASAP7_75t_R ua2 (.A(a1), .B(tie_hi), .Y(a2));
  OR2x2_ASAP7_75t_R    ua3 (.A(a2), .B(tie_lo), .Y(a3));
  INVx8_ASAP7_75t_R    ua4 (.A(a3), .Y(out_a));
endmodule
