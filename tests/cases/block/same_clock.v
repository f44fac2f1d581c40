// Deliberately wrong netlist for tests/test_block.py: p2_late (CLKB) reads p2_early (CLKB) through inv_early.
module same_clock (CLK, A, Y);
  input CLK;
  input [1:0] A;
  output Y;

  wire CLKB, a0, early, n_early;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A[0]), .Y(a0));
  ANT_BUF_X1 p2_early (.CLK(CLKB), .A(a0), .Y(early));
  INV_X1 inv_early (.A(early), .Y(n_early));
  ANT_BUF_X1 p2_late (.CLK(CLKB), .A(n_early), .Y(Y));
endmodule
