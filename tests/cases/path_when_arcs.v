// Icmil timed paths through `when` arcs: pins that switch their output in several side states
// (AOI22xp5, FAx1 to CON and to SN), the non-unate XOR2xp5 in both senses, and both outputs of
// FAx1_ASAP7_75t_R. Only the four cells the CI builds at every corner (Icmil specification, [ci]
// fresh_sample_FF_SS: NAND2xp5, AOI22xp5, XOR2xp5, FAx1), so the paths are timed at every corner.
// Every stage is meant to lie inside its arc's grid (Icmil specification, [accuracy]
// timed_path_scope): a stage output's load is at least the smallest index_2 entry of its cell's
// tables (0.36 fF for NAND2xp5, AOI22xp5 and XOR2xp5, 0.72 fF for FAx1 in the kit's libraries);
// the gate checks this against the library it times on every run.
// Side inputs are tied to constants (1'b0, 1'b1). OpenSTA 3.1.0 evaluates the `when` of each
// timing group with them, times the stage with the group true in the tied state and disables the
// others (icmil/gates/timed_path.py reads which group OpenSTA used); the reference's SPICE run ties
// them to its ground and supply nodes. Held through primary inputs by set_case_analysis instead
// (as path_fanout.v is), OpenSTA kept the held pins' own timing groups in its output slew at input
// slew 0: with the 17:07 product library (TT, extracted netlists), us2's falling SN slew was
// 82.18 ps against 50.75 ps with the pins tied, and path sn with a rising input 148.16 ps against
// 141.35 ps (the reference: 133.75 ps). Each FAx1 output that is not on the path (its side
// output) drives four NAND2xp5 inputs, about the load on the output that is on the path, as the
// design connects it in both runs. With the receivers off the path (f*), uc1 drives two cell
// inputs and us3 three. The receivers' outputs (fo*) go nowhere: a NAND2xp5 input is the Liberty
// pin capacitance OpenSTA adds to a net when the NAND2xp5 output is lightly loaded (the pin
// capacitance is measured with every output at the smallest load of its grid, Icmil
// specification, [pin_capacitance], where the Miller charge is largest); with each receiver
// output on a primary output instead (3 fF, Icmil specification, [sta] output_load_fF), the
// reference's path sn (TT, extracted netlists, the 16:46 and 17:07 product libraries) ran
// 126.75 ps with a rising input against 133.75 ps with the outputs open, OpenSTA's 141.35 ps the
// same in both.
// icmil/reference/path.py reads the comment lines below: a line "icmil-path NAME INPUT OUTPUT
// INSTANCE..." names a timed path and its instances in order.
//
// con: XOR2 A->Y when !B (positive_unate, B = 0) -> AOI22 A1->Y when A2 & !B1 & B2
//      -> FAx1 A->CON when B & !CI (SN switches too) -> NAND2 A->Y.
// sn:  XOR2 A->Y when B (negative_unate, B = 1) -> FAx1 A->SN when !B & CI (positive_unate; CON
//      switches too) -> AOI22 B1->Y when !A1 & !A2 & B2 -> NAND2 B->Y.
// icmil-path con in_c out_c uc1 uc2 uc3 uc4
// icmil-path sn in_s out_s us1 us2 us3 us4
module icmil_when_arcs (in_c, in_s, out_c, out_s);
  input in_c, in_s;
  output out_c, out_s;
  wire fo1, fo2, fo3, fo4, fo5, fo6, fo7, fo8, fo9, fo10, fo11, fo12, fo13, fo14, fo15, fo16, fo17;
  wire c1, c2, c3, c3s, s1, s2, s2c, s3;

  // con
  XOR2xp5_ASAP7_75t_R   uc1  (.A(in_c), .B(1'b0), .Y(c1));
  NAND2xp5_ASAP7_75t_R  fc1  (.A(c1), .B(1'b1), .Y(fo1));
  AOI22xp5_ASAP7_75t_SL uc2  (.A1(c1), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(c2));
  FAx1_ASAP7_75t_R      uc3  (.A(c2), .B(1'b1), .CI(1'b0), .CON(c3), .SN(c3s));
  NAND2xp5_ASAP7_75t_R  fc3a (.A(c3), .B(1'b1), .Y(fo2));
  NAND2xp5_ASAP7_75t_R  fc3b (.A(1'b1), .B(c3), .Y(fo3));
  NAND2xp5_ASAP7_75t_R  fc3c (.A(c3s), .B(1'b1), .Y(fo4));
  NAND2xp5_ASAP7_75t_R  fc3d (.A(c3s), .B(1'b1), .Y(fo5));
  NAND2xp5_ASAP7_75t_R  fc3e (.A(1'b1), .B(c3s), .Y(fo6));
  NAND2xp5_ASAP7_75t_R  fc3f (.A(c3), .B(1'b1), .Y(fo14));
  NAND2xp5_ASAP7_75t_R  fc3g (.A(c3s), .B(1'b1), .Y(fo15));
  NAND2xp5_ASAP7_75t_R  uc4  (.A(c3), .B(1'b1), .Y(out_c));

  // sn
  XOR2xp5_ASAP7_75t_R   us1  (.A(in_s), .B(1'b1), .Y(s1));
  FAx1_ASAP7_75t_R      us2  (.A(s1), .B(1'b0), .CI(1'b1), .CON(s2c), .SN(s2));
  NAND2xp5_ASAP7_75t_R  fs2a (.A(s2), .B(1'b1), .Y(fo7));
  NAND2xp5_ASAP7_75t_R  fs2b (.A(s2), .B(1'b1), .Y(fo8));
  NAND2xp5_ASAP7_75t_R  fs2c (.A(s2c), .B(1'b1), .Y(fo9));
  NAND2xp5_ASAP7_75t_R  fs2d (.A(s2c), .B(1'b1), .Y(fo10));
  NAND2xp5_ASAP7_75t_R  fs2e (.A(1'b1), .B(s2c), .Y(fo11));
  NAND2xp5_ASAP7_75t_R  fs2f (.A(s2), .B(1'b1), .Y(fo16));
  NAND2xp5_ASAP7_75t_R  fs2g (.A(s2c), .B(1'b1), .Y(fo17));
  AOI22xp5_ASAP7_75t_SL us3  (.A1(1'b0), .A2(1'b0), .B1(s2), .B2(1'b1), .Y(s3));
  NAND2xp5_ASAP7_75t_R  fs3a (.A(s3), .B(1'b1), .Y(fo12));
  NAND2xp5_ASAP7_75t_R  fs3b (.A(1'b1), .B(s3), .Y(fo13));
  NAND2xp5_ASAP7_75t_R  us4  (.A(1'b1), .B(s3), .Y(out_s));
endmodule
