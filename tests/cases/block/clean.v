module tiny (a, y);
  input a;
  output y;

  wire n0, n1;
  tehvrow_inv_x1 u0 (.A(a), .Y(n0));
  tehvrow_inv_x1 u1 (.A(n0), .Y(n1));
  tehvrow_inv_x1 u2 (.A(n1), .Y(y));
endmodule
