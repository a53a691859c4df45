// Icmil block "icmil_dp4": a small combinational 4-bit datapath placed and routed by the flow
// (OpenROAD-flow-scripts, asap7) with Icmil's library, for the parasitics work (issue 10). No
// registers: Icmil has no sequential cell; every path runs from an input port to an output port
// (flow/dp4.sdc times them against a virtual clock).
//
// Two parts:
//  * the adder, instantiated by hand: the flow's synthesis (ABC) takes single-output cells only
//    and never picks the two-output full adder FAx1_ASAP7_75t_R, so its four bits are written
//    here as cell instances. FAx1's outputs are inverted (CON = !carry, SN = !sum); the majority
//    and the three-input XOR are self-dual (f(!a,!b,!c) = !f(a,b,c)), so the chain alternates
//    polarity: bits 0 and 2 take true operands and give !carry and !sum (an inverter turns !sum
//    into the sum bit), bits 1 and 3 take inverted operands and the inverted carry and give the
//    true carry and the true sum. Both outputs of every FAx1 are used.
//  * the rest is behavioural Verilog that the flow's synthesis maps onto Icmil's cells (the
//    cells it picks are listed in tests/test_block.py's checks of the routed netlist).
module icmil_dp4 (
  input  [3:0] a,
  input  [3:0] b,
  input  [3:0] c,
  input        ci,
  input        sel,
  output [3:0] s,      // a + b + ci (bits 3..0)
  output       co,     // carry out of a + b + ci
  output [3:0] m,      // bitwise majority of a, b, c
  output [3:0] x,      // sel ? a : c, bitwise
  output       eq,     // a == b
  output       gt,     // a > c (unsigned)
  output       p,      // parity of c
  output       nz,     // !(a[3] | b[3] | c[3])
  output [1:0] k       // !((a[i] & b[i+2]) | (c[i] & sel)), and-or-invert
);
  // ---- the adder: four FAx1_ASAP7_75t_R, inverted polarity on bits 1 and 3 ----
  wire a1_n, b1_n, a3_n, b3_n;   // inverted operands of bits 1 and 3
  wire c1_n, c2, c3_n;           // carries between the bits (c1_n = !carry into bit 1, ...)
  wire s0_n, s2_n;               // inverted sum bits 0 and 2

  INVx8_ASAP7_75t_R u_inv_a1 (.A(a[1]), .Y(a1_n));
  INVx8_ASAP7_75t_R u_inv_b1 (.A(b[1]), .Y(b1_n));
  INVx8_ASAP7_75t_R u_inv_a3 (.A(a[3]), .Y(a3_n));
  INVx8_ASAP7_75t_R u_inv_b3 (.A(b[3]), .Y(b3_n));

  // bit 0: true operands -> CON = !c1, SN = !s0
  FAx1_ASAP7_75t_R u_fa0 (.A(a[0]), .B(b[0]), .CI(ci),   .CON(c1_n), .SN(s0_n));
  // bit 1: inverted operands and carry -> CON = c2, SN = s1
  FAx1_ASAP7_75t_R u_fa1 (.A(a1_n), .B(b1_n), .CI(c1_n), .CON(c2),   .SN(s[1]));
  // bit 2: true operands -> CON = !c3, SN = !s2
  FAx1_ASAP7_75t_R u_fa2 (.A(a[2]), .B(b[2]), .CI(c2),   .CON(c3_n), .SN(s2_n));
  // bit 3: inverted operands and carry -> CON = c4 (carry out), SN = s3
  FAx1_ASAP7_75t_R u_fa3 (.A(a3_n), .B(b3_n), .CI(c3_n), .CON(co),   .SN(s[3]));

  INVx8_ASAP7_75t_R u_inv_s0 (.A(s0_n), .Y(s[0]));
  INVx8_ASAP7_75t_R u_inv_s2 (.A(s2_n), .Y(s[2]));

  // ---- behavioural part, mapped by the flow's synthesis ----
  assign m  = (a & b) | (a & c) | (b & c);
  assign x  = sel ? a : c;
  assign eq = (a == b);
  assign gt = (a > c);
  assign p  = ^c;
  assign nz = ~(a[3] | b[3] | c[3]);
  assign k  = ~((a[1:0] & b[3:2]) | (c[1:0] & {2{sel}}));
endmodule
