// Deliberately wrong netlist for tests/test_flow.py: ANT cells on CLK only
module one_clock (CLK, A, Y);
  input CLK, A;
  output Y;

  wire CLKB, a1;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A), .Y(a1));
  INV_X1 out_inv (.A(a1), .Y(Y));
endmodule
