// Icmil Yosys gate case (adder onto FAx1): a 3-bit adder with carry in and out written with `+`;
// Yosys lowers it to gates itself (alumacc, techmap), and `extract_fa -fa` finds the full adders
// among them; the rest maps onto the library's single-output cells.
module icmil_adder_add3 (a, b, ci, s, co);
  input [2:0] a, b;
  input ci;
  output [2:0] s;
  output co;
  assign {co, s} = a + b + ci;
endmodule
