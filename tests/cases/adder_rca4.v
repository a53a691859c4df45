// Icmil Yosys gate case (adder onto FAx1): a 4-bit ripple-carry adder written bit by bit, each
// stage a full adder (sum = a ^ b ^ c, carry = a & b | c & (a ^ b)), so that `extract_fa -fa`
// finds four full adders.
module icmil_adder_rca4 (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire [4:0] c;
  assign c[0] = ci;
  genvar i;
  generate for (i = 0; i < 4; i = i + 1) begin : stage
    assign s[i] = a[i] ^ b[i] ^ c[i];
    assign c[i+1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
  end endgenerate
  assign co = c[4];
endmodule
