// Period set by the hold of falling data at a CLK stage, for tests/test_flow.py
// p1_buf's clock comes through eight inverters, and A reaches it through a resistive net
// (hold.spef) with a slow edge, for which the library asks a hold of about 0.7 ns after CLK rises.
// Falling data launched at CLK fall must wait out that hold, so the hold bounds the half period.
// hold_late_clock.spef slows the clock chain until rising data fails its hold at every period.
module hold (CLK, A, Y);
  input CLK, A;
  output Y;

  wire CLKB, c1, c2, c3, c4, c5, c6, c7, CLKD, a1;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  INV_X1 clk_inv0 (.A(CLK), .Y(c1));
  INV_X1 clk_inv1 (.A(c1), .Y(c2));
  INV_X1 clk_inv2 (.A(c2), .Y(c3));
  INV_X1 clk_inv3 (.A(c3), .Y(c4));
  INV_X1 clk_inv4 (.A(c4), .Y(c5));
  INV_X1 clk_inv5 (.A(c5), .Y(c6));
  INV_X1 clk_inv6 (.A(c6), .Y(c7));
  INV_X1 clk_inv7 (.A(c7), .Y(CLKD));
  ANT_BUF_X1 p1_buf (.CLK(CLKD), .A(A), .Y(a1));
  ANT_BUF_X1 p2_buf (.CLK(CLKB), .A(a1), .Y(Y));
endmodule
