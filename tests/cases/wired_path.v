// Icmil timed path with wires: a path of four cells of the CI's FF/SS sample (Icmil specification,
// [ci] fresh_sample_FF_SS, and INVx8, BUFx4) with each net's RC network in wired_path.spef, a
// hand-written SPEF (not extracted): a few nodes per net, resistors of 17-64 ohm, capacitors of
// 0.05-0.34 fF, one coupling capacitor between w2 and w3. The icmil-spef line names it:
// icmil/reference/path.py reads it with the reference's own SPEF reader and OpenSTA with
// read_spef (sta/timed_path.tcl). Fan-out receivers (fw1; fw3a, fw3b) load w1 and w3 into the
// index_2 ranges of BUFx4 (from 2.88 fF) and INVx8 (from 5.76 fF); their outputs are primary
// outputs (the [sta] output load, as in OpenSTA). Side inputs are held through primary inputs:
// tie_hi (1) on NAND2's B, tie_lo (0) on XOR2's B.
// icmil-hold tie_hi 1
// icmil-hold tie_lo 0
// icmil-spef wired_path.spef
// icmil-path w in_w out_w ub1 ub2 ub3 ub4
module icmil_wired_path (in_w, tie_hi, tie_lo, out_w, fo1, fo2, fo3);
  input in_w, tie_hi, tie_lo;
  output out_w, fo1, fo2, fo3;
  wire w1, w2, w3;

  // path w: BUFx4 -> NAND2xp5 (A) -> INVx8 -> XOR2xp5 (A) -> out_w
  BUFx4_ASAP7_75t_SL   ub1  (.A(in_w), .Y(w1));
  INVx8_ASAP7_75t_R    fw1  (.A(w1), .Y(fo1));
  NAND2xp5_ASAP7_75t_R ub2  (.A(w1), .B(tie_hi), .Y(w2));
  INVx8_ASAP7_75t_R    ub3  (.A(w2), .Y(w3));
  INVx8_ASAP7_75t_R    fw3a (.A(w3), .Y(fo2));
  INVx8_ASAP7_75t_R    fw3b (.A(w3), .Y(fo3));
  XOR2xp5_ASAP7_75t_R  ub4  (.A(w3), .B(tie_lo), .Y(out_w));
endmodule
