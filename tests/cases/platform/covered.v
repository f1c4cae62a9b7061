module covered (a, y);
  input a;
  output y;
  tehvrow_buf_tp wide (.A(a), .Y(y));
endmodule
