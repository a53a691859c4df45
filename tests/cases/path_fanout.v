// Icmil timed paths with fan-out, every stage inside its arc's grid (Icmil specification,
// [accuracy] timed_path_scope). Each of the four built cells drives and receives on a path.
// A path net's extra receivers (f*) load it to inside the driving cell's index_2 range, which
// starts at 0.36 fF (NAND2xp5), 1.44 fF (OR2x2), 2.88 fF (BUFx4) and 5.76 fF (INVx8); each
// receiver's output is a primary output (it carries the [sta] output load, as in OpenSTA).
// Side inputs are held through primary inputs: tie_hi (1) on NAND2 inputs, tie_lo (0) on OR2.
// icmil/reference/path.py reads the comment lines below: a line "icmil-hold PORT VALUE" holds a
// primary input at 0 or 1, a line "icmil-path NAME INPUT OUTPUT INSTANCE..." names a timed path
// and its instances in order.
//
// nand_a: BUFx4 -> NAND2xp5 (A) -> INVx8 -> OR2x2 (A). The NAND2xp5 A stage drives two INVx8
//   inputs; with a falling path input its output rises through the pMOS on A (device M2 of the
//   kit netlist, the transistor of tests/faults/04_length_doubled.patch).
// or_b:   OR2x2 (B) -> BUFx4 -> INVx8 -> NAND2xp5 (B).
// icmil-hold tie_hi 1
// icmil-hold tie_lo 0
// icmil-path nand_a in_n out_n un1 un2 un3 un4
// icmil-path or_b in_m out_m um1 um2 um3 um4
module icmil_fanout (in_n, in_m, tie_hi, tie_lo, out_n, out_m,
                     fo1, fo2, fo3, fo4, fo5, fo6, fo7, fo8, fo9, fo10, fo11, fo12);
  input in_n, in_m, tie_hi, tie_lo;
  output out_n, out_m, fo1, fo2, fo3, fo4, fo5, fo6, fo7, fo8, fo9, fo10, fo11, fo12;
  wire n1, n2, n3, m1, m2, m3;

  // nand_a
  BUFx4_ASAP7_75t_SL   un1  (.A(in_n), .Y(n1));
  INVx8_ASAP7_75t_R    fn1a (.A(n1), .Y(fo1));
  INVx8_ASAP7_75t_R    fn1b (.A(n1), .Y(fo2));
  NAND2xp5_ASAP7_75t_R un2  (.A(n1), .B(tie_hi), .Y(n2));
  INVx8_ASAP7_75t_R    fn2a (.A(n2), .Y(fo3));
  INVx8_ASAP7_75t_R    un3  (.A(n2), .Y(n3));
  INVx8_ASAP7_75t_R    fn3a (.A(n3), .Y(fo4));
  INVx8_ASAP7_75t_R    fn3b (.A(n3), .Y(fo5));
  INVx8_ASAP7_75t_R    fn3c (.A(n3), .Y(fo6));
  INVx8_ASAP7_75t_R    fn3d (.A(n3), .Y(fo7));
  OR2x2_ASAP7_75t_R    un4  (.A(n3), .B(tie_lo), .Y(out_n));

  // or_b
  OR2x2_ASAP7_75t_R    um1  (.A(tie_lo), .B(in_m), .Y(m1));
  INVx8_ASAP7_75t_R    fm1a (.A(m1), .Y(fo8));
  BUFx4_ASAP7_75t_SL   um2  (.A(m1), .Y(m2));
  INVx8_ASAP7_75t_R    fm2a (.A(m2), .Y(fo9));
  INVx8_ASAP7_75t_R    um3  (.A(m2), .Y(m3));
  INVx8_ASAP7_75t_R    fm3a (.A(m3), .Y(fo10));
  INVx8_ASAP7_75t_R    fm3b (.A(m3), .Y(fo11));
  INVx8_ASAP7_75t_R    fm3c (.A(m3), .Y(fo12));
  NAND2xp5_ASAP7_75t_R um4  (.A(tie_hi), .B(m3), .Y(out_m));
endmodule
