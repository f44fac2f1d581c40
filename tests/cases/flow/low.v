// Period set by ANT_OR2_X1's low pulse width at ss, and by a high one (ANT_OR2_X1 or ANT_BUF_X1 on CLKB) at tt, for tests/test_flow.py
module low (CLK, A, B, Y);
  input CLK, A, B;
  output Y;

  wire CLKB, a1;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_OR2_X1 p1_or (.CLK(CLK), .A(A), .B(B), .Y(a1));
  ANT_BUF_X1 p2_buf (.CLK(CLKB), .A(a1), .Y(Y));
endmodule
