// Deliberately wrong netlist for tests/test_block.py: p2_or (CLKB) reads the primary input B at pin B.
module late_input (CLK, A, B, Y);
  input CLK, B;
  input [1:0] A;
  output Y;

  wire CLKB, a0;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A[0]), .Y(a0));
  ANT_OR2_X1 p2_or (.CLK(CLKB), .A(a0), .B(B), .Y(Y));
endmodule
