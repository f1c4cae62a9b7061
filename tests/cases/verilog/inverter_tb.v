`timescale 1ns/1ps

module inverter_tb;
  reg a;
  wire y;
  real rise, fall, margin;
  integer errors;

  tehvrow_inv_x1 dut (.A(a), .Y(y));

  task expect_y(input value, input [8*24-1:0] when);
    if (y !== value) begin
      $display("FAIL: Y is %b %0s", y, when);
      errors = errors + 1;
    end
  endtask

  initial begin
    errors = 0;
    margin = 0.002;
    if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin
      $display("FAIL: the testbench needs +rise= and +fall=");
      $finish;
    end

    a = 0;
    #5 expect_y(1, "with A low");

    // Y falls one cell_fall delay after A rises
    a = 1;
    #(fall - margin) expect_y(1, "before the fall delay");
    #(2 * margin) expect_y(0, "after the fall delay");
    #5 expect_y(0, "with A high");

    // Y rises one cell_rise delay after A falls
    a = 0;
    #(rise - margin) expect_y(0, "before the rise delay");
    #(2 * margin) expect_y(1, "after the rise delay");

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
