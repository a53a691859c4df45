// Icmil techmap: each bit of a Yosys full-adder cell $fa (made by `extract_fa -fa`: Y = A ^ B ^ C,
// X = the majority of A, B, C) onto one FAx1_ASAP7_75t_R. The cell's outputs are inverted
// (CON = NOT carry, SN = NOT sum; the Liberty functions of CON and SN say so), so X and Y are
// taken through an inverter each; the later `abc -liberty` maps those inverters onto library
// cells. Used by yosys/map_fa.tcl; the equivalence proof there checks the mapping.
(* techmap_celltype = "$fa" *)
module icmil_fa_to_fax1 (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  wire [WIDTH-1:0] con, sn;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : stage
      FAx1_ASAP7_75t_R fa (.A(A[i]), .B(B[i]), .CI(C[i]), .CON(con[i]), .SN(sn[i]));
    end
  endgenerate
  assign X = ~con;
  assign Y = ~sn;
endmodule
