// Two late chains, the shorter (35 inverters, to p2_a) ahead of the longer (39, to p2_b) by name and by order, for tests/test_flow.py
module long_last (CLK, A, Y, Z);
  input CLK, A;
  output Y, Z;

  wire CLKB, a0, b0, a1, a2, a3, a4, a5, a6, a7, a8, a9,
       a10, a11, a12, a13, a14, a15, a16, a17, a18, a19, a20, a21,
       a22, a23, a24, a25, a26, a27, a28, a29, a30, a31, a32, a33,
       a34, late_a, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10,
       b11, b12, b13, b14, b15, b16, b17, b18, b19, b20, b21, b22,
       b23, b24, b25, b26, b27, b28, b29, b30, b31, b32, b33, b34,
       b35, b36, b37, b38, late_b;

  INV_X1 clkb_inv (.A(CLK), .Y(CLKB));
  ANT_BUF_X1 p1_a (.CLK(CLK), .A(A), .Y(a0));
  ANT_BUF_X1 p1_b (.CLK(CLK), .A(A), .Y(b0));
  INV_X1 inv_a0 (.A(a0), .Y(a1));
  INV_X1 inv_a1 (.A(a1), .Y(a2));
  INV_X1 inv_a2 (.A(a2), .Y(a3));
  INV_X1 inv_a3 (.A(a3), .Y(a4));
  INV_X1 inv_a4 (.A(a4), .Y(a5));
  INV_X1 inv_a5 (.A(a5), .Y(a6));
  INV_X1 inv_a6 (.A(a6), .Y(a7));
  INV_X1 inv_a7 (.A(a7), .Y(a8));
  INV_X1 inv_a8 (.A(a8), .Y(a9));
  INV_X1 inv_a9 (.A(a9), .Y(a10));
  INV_X1 inv_a10 (.A(a10), .Y(a11));
  INV_X1 inv_a11 (.A(a11), .Y(a12));
  INV_X1 inv_a12 (.A(a12), .Y(a13));
  INV_X1 inv_a13 (.A(a13), .Y(a14));
  INV_X1 inv_a14 (.A(a14), .Y(a15));
  INV_X1 inv_a15 (.A(a15), .Y(a16));
  INV_X1 inv_a16 (.A(a16), .Y(a17));
  INV_X1 inv_a17 (.A(a17), .Y(a18));
  INV_X1 inv_a18 (.A(a18), .Y(a19));
  INV_X1 inv_a19 (.A(a19), .Y(a20));
  INV_X1 inv_a20 (.A(a20), .Y(a21));
  INV_X1 inv_a21 (.A(a21), .Y(a22));
  INV_X1 inv_a22 (.A(a22), .Y(a23));
  INV_X1 inv_a23 (.A(a23), .Y(a24));
  INV_X1 inv_a24 (.A(a24), .Y(a25));
  INV_X1 inv_a25 (.A(a25), .Y(a26));
  INV_X1 inv_a26 (.A(a26), .Y(a27));
  INV_X1 inv_a27 (.A(a27), .Y(a28));
  INV_X1 inv_a28 (.A(a28), .Y(a29));
  INV_X1 inv_a29 (.A(a29), .Y(a30));
  INV_X1 inv_a30 (.A(a30), .Y(a31));
  INV_X1 inv_a31 (.A(a31), .Y(a32));
  INV_X1 inv_a32 (.A(a32), .Y(a33));
  INV_X1 inv_a33 (.A(a33), .Y(a34));
  INV_X1 inv_a34 (.A(a34), .Y(late_a));
  INV_X1 inv_b0 (.A(b0), .Y(b1));
  INV_X1 inv_b1 (.A(b1), .Y(b2));
  INV_X1 inv_b2 (.A(b2), .Y(b3));
  INV_X1 inv_b3 (.A(b3), .Y(b4));
  INV_X1 inv_b4 (.A(b4), .Y(b5));
  INV_X1 inv_b5 (.A(b5), .Y(b6));
  INV_X1 inv_b6 (.A(b6), .Y(b7));
  INV_X1 inv_b7 (.A(b7), .Y(b8));
  INV_X1 inv_b8 (.A(b8), .Y(b9));
  INV_X1 inv_b9 (.A(b9), .Y(b10));
  INV_X1 inv_b10 (.A(b10), .Y(b11));
  INV_X1 inv_b11 (.A(b11), .Y(b12));
  INV_X1 inv_b12 (.A(b12), .Y(b13));
  INV_X1 inv_b13 (.A(b13), .Y(b14));
  INV_X1 inv_b14 (.A(b14), .Y(b15));
  INV_X1 inv_b15 (.A(b15), .Y(b16));
  INV_X1 inv_b16 (.A(b16), .Y(b17));
  INV_X1 inv_b17 (.A(b17), .Y(b18));
  INV_X1 inv_b18 (.A(b18), .Y(b19));
  INV_X1 inv_b19 (.A(b19), .Y(b20));
  INV_X1 inv_b20 (.A(b20), .Y(b21));
  INV_X1 inv_b21 (.A(b21), .Y(b22));
  INV_X1 inv_b22 (.A(b22), .Y(b23));
  INV_X1 inv_b23 (.A(b23), .Y(b24));
  INV_X1 inv_b24 (.A(b24), .Y(b25));
  INV_X1 inv_b25 (.A(b25), .Y(b26));
  INV_X1 inv_b26 (.A(b26), .Y(b27));
  INV_X1 inv_b27 (.A(b27), .Y(b28));
  INV_X1 inv_b28 (.A(b28), .Y(b29));
  INV_X1 inv_b29 (.A(b29), .Y(b30));
  INV_X1 inv_b30 (.A(b30), .Y(b31));
  INV_X1 inv_b31 (.A(b31), .Y(b32));
  INV_X1 inv_b32 (.A(b32), .Y(b33));
  INV_X1 inv_b33 (.A(b33), .Y(b34));
  INV_X1 inv_b34 (.A(b34), .Y(b35));
  INV_X1 inv_b35 (.A(b35), .Y(b36));
  INV_X1 inv_b36 (.A(b36), .Y(b37));
  INV_X1 inv_b37 (.A(b37), .Y(b38));
  INV_X1 inv_b38 (.A(b38), .Y(late_b));
  ANT_BUF_X1 p2_a (.CLK(CLKB), .A(late_a), .Y(Y));
  ANT_BUF_X1 p2_b (.CLK(CLKB), .A(late_b), .Y(Z));
endmodule
