// Period set by the CLKB stage's high pulse width, for tests/test_flow.py
module pulse (CLK, A, Y);
  input CLK, A;
  output Y;

  wire CLKB, a1;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A), .Y(a1));
  ANT_BUF_X1 p2_buf (.CLK(CLKB), .A(a1), .Y(Y));
endmodule
