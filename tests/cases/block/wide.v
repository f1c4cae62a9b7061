module wide (a, y);
  input a;
  output y;

  wire n0, n1, n2, n3;
  tehvrow_inv_x1 u0 (.A(a), .Y(n0));
  tehvrow_inv_x1 u1 (.A(n0), .Y(n1));
  tehvrow_inv_x1 u2 (.A(n1), .Y(n2));
  tehvrow_inv_x1 u3 (.A(n2), .Y(n3));
  tehvrow_buf_tp b0 (.A(n3), .Y(y));
  tehvrow_tap t0 ();
  tehvrow_tap t1 ();
  tehvrow_tap t2 ();
  tehvrow_tap t3 ();
endmodule
