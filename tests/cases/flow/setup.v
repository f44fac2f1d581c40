// Period set by the setup of falling data at a CLKB stage, for tests/test_flow.py
// The chain has an even count (38), so p1_buf/Y's fall, later than its rise, reaches p2_buf/A
// as the late fall. Its setup before CLKB rises fails before the rise has to borrow.
module setup (CLK, A, Y);
  input CLK, A;
  output Y;

  wire CLKB, n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10,
       n11, n12, n13, n14, n15, n16, n17, n18, n19, n20, n21, n22,
       n23, n24, n25, n26, n27, n28, n29, n30, n31, n32, n33, n34,
       n35, n36, n37, late;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_buf (.CLK(CLK), .A(A), .Y(n0));
  INV_X1 inv_n0 (.A(n0), .Y(n1));
  INV_X1 inv_n1 (.A(n1), .Y(n2));
  INV_X1 inv_n2 (.A(n2), .Y(n3));
  INV_X1 inv_n3 (.A(n3), .Y(n4));
  INV_X1 inv_n4 (.A(n4), .Y(n5));
  INV_X1 inv_n5 (.A(n5), .Y(n6));
  INV_X1 inv_n6 (.A(n6), .Y(n7));
  INV_X1 inv_n7 (.A(n7), .Y(n8));
  INV_X1 inv_n8 (.A(n8), .Y(n9));
  INV_X1 inv_n9 (.A(n9), .Y(n10));
  INV_X1 inv_n10 (.A(n10), .Y(n11));
  INV_X1 inv_n11 (.A(n11), .Y(n12));
  INV_X1 inv_n12 (.A(n12), .Y(n13));
  INV_X1 inv_n13 (.A(n13), .Y(n14));
  INV_X1 inv_n14 (.A(n14), .Y(n15));
  INV_X1 inv_n15 (.A(n15), .Y(n16));
  INV_X1 inv_n16 (.A(n16), .Y(n17));
  INV_X1 inv_n17 (.A(n17), .Y(n18));
  INV_X1 inv_n18 (.A(n18), .Y(n19));
  INV_X1 inv_n19 (.A(n19), .Y(n20));
  INV_X1 inv_n20 (.A(n20), .Y(n21));
  INV_X1 inv_n21 (.A(n21), .Y(n22));
  INV_X1 inv_n22 (.A(n22), .Y(n23));
  INV_X1 inv_n23 (.A(n23), .Y(n24));
  INV_X1 inv_n24 (.A(n24), .Y(n25));
  INV_X1 inv_n25 (.A(n25), .Y(n26));
  INV_X1 inv_n26 (.A(n26), .Y(n27));
  INV_X1 inv_n27 (.A(n27), .Y(n28));
  INV_X1 inv_n28 (.A(n28), .Y(n29));
  INV_X1 inv_n29 (.A(n29), .Y(n30));
  INV_X1 inv_n30 (.A(n30), .Y(n31));
  INV_X1 inv_n31 (.A(n31), .Y(n32));
  INV_X1 inv_n32 (.A(n32), .Y(n33));
  INV_X1 inv_n33 (.A(n33), .Y(n34));
  INV_X1 inv_n34 (.A(n34), .Y(n35));
  INV_X1 inv_n35 (.A(n35), .Y(n36));
  INV_X1 inv_n36 (.A(n36), .Y(n37));
  INV_X1 inv_n37 (.A(n37), .Y(late));
  ANT_BUF_X1 p2_buf (.CLK(CLKB), .A(late), .Y(Y));
endmodule
