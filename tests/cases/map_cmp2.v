// Icmil Yosys gate case: a 2-bit magnitude comparator (combinational, a few gates of logic).
module icmil_cmp2 (a, b, eq, gt, lt);
  input [1:0] a, b;
  output eq, gt, lt;
  assign eq = (a == b);
  assign gt = (a > b);
  assign lt = (a < b);
endmodule
