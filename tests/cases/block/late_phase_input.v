// Deliberately wrong netlist for tests/test_block.py: p3_or (CLK) reads the primary input A[1] beside a CLKB cell's output.
module mix (CLK, A, Y);
  input CLK;
  input [1:0] A;
  output Y;
  wire CLKB, a0, late;
  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A[0]), .Y(a0));
  ANT_BUF_X1 p2_buf (.CLK(CLKB), .A(a0), .Y(late));
  ANT_OR2_X1 p3_or (.CLK(CLK), .A(late), .B(A[1]), .Y(Y));
endmodule
