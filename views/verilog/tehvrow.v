// tehvrow cell models, written by tehvrow.verilog from tehvrow_typ_3p30V_25C.lib; each delay is the
// Liberty table's value at the middle input slew and the middle load of the cell's grid
`timescale 1ns/1ps

`celldefine
module tehvrow_inv_x1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.223, 0.223);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_inv_x2 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.223, 0.224);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_inv_x4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.221, 0.220);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_inv_x8 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.219, 0.219);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_buf_tp (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.563, 0.594);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_buf_dp (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.795, 0.848);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_buf_fb (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.866, 0.912);
  endspecify
endmodule
`endcelldefine

`celldefine
module tehvrow_tiehi (Y);
  output Y;

  assign Y = 1'b1;
endmodule
`endcelldefine

`celldefine
module tehvrow_tielo (Y);
  output Y;

  assign Y = 1'b0;
endmodule
`endcelldefine

`celldefine
module tehvrow_tap ();
endmodule
`endcelldefine

`celldefine
module tehvrow_fill_x1 ();
endmodule
`endcelldefine

`celldefine
module tehvrow_fill_x2 ();
endmodule
`endcelldefine

`celldefine
module tehvrow_fill_x4 ();
endmodule
`endcelldefine
