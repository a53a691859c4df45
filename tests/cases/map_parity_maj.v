// Icmil Yosys gate case: 3-input parity and majority (combinational, a few gates of logic).
module icmil_parity_maj (x, par, maj);
  input [2:0] x;
  output par, maj;
  assign par = ^x;
  assign maj = (x[0] & x[1]) | (x[1] & x[2]) | (x[0] & x[2]);
endmodule
