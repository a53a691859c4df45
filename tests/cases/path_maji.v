// Icmil timed path through MAJIxp5_ASAP7_75t_L `when` arcs (two side states per pin), the
// three-high pMOS stack of NOR3xp33_ASAP7_75t_L and the negative_unate arc of XOR2xp5_ASAP7_75t_R.
// MAJIxp5 and NOR3xp33 are outside the CI's sample at FF and SS (Icmil specification, [ci]
// fresh_sample_FF_SS): where a library lacks them because it was built for another cell list, the
// gate lists this path as not timed, naming the missing cells.
// Every stage is meant to lie inside its arc's grid (Icmil specification, [accuracy]
// timed_path_scope; each stage drives at least the 0.36 fF smallest index_2 entry of these cells
// in the kit's libraries); the gate checks this against the library it times.
// Side inputs are tied to constants (1'b0, 1'b1), as in path_when_arcs.v (which says why). The
// receivers off the path (f*) give j1 and j2 two cell inputs each; their outputs go nowhere, as
// in path_when_arcs.v (which says why).
// icmil/reference/path.py reads the comment line below ("icmil-path NAME INPUT OUTPUT
// INSTANCE...").
//
// maji: NOR3 A->Y -> MAJI A->Y when B & !C -> XOR2 B->Y when A (negative_unate, A = 1)
//       -> MAJI C->Y when !A & B.
// icmil-path maji in_j out_j uj1 uj2 uj3 uj4
module icmil_maji (in_j, out_j);
  input in_j;
  output out_j;
  wire j1, j2, j3, fo1, fo2;

  NOR3xp33_ASAP7_75t_L uj1 (.A(in_j), .B(1'b0), .C(1'b0), .Y(j1));
  MAJIxp5_ASAP7_75t_L  fj1 (.A(j1), .B(1'b1), .C(1'b0), .Y(fo1));
  MAJIxp5_ASAP7_75t_L  uj2 (.A(j1), .B(1'b1), .C(1'b0), .Y(j2));
  XOR2xp5_ASAP7_75t_R  fj2 (.A(1'b1), .B(j2), .Y(fo2));
  XOR2xp5_ASAP7_75t_R  uj3 (.A(1'b1), .B(j2), .Y(j3));
  MAJIxp5_ASAP7_75t_L  uj4 (.A(1'b0), .B(1'b1), .C(j3), .Y(out_j));
endmodule
