`timescale 1ns/1ps

module tie_tb;
  wire high, low;

  tehvrow_tiehi tie_high (.Y(high));
  tehvrow_tielo tie_low (.Y(low));

  initial begin
    #1;
    if (high === 1'b1 && low === 1'b0)
      $display("PASS");
    else
      $display("FAIL: tehvrow_tiehi gives %b and tehvrow_tielo gives %b", high, low);
    $finish;
  end
endmodule
