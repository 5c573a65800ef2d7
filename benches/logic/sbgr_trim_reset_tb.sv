`timescale 1ns / 1ps

module sbgr_trim_reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'b1;
  logic load = 1'bx;
  logic [3:0] trim_in = 4'bx;
  logic t3, t2, t1, t0;
  int unknowns = 0;

  wire [3:0] pins = {t3, t2, t1, t0};

  sbgr_trim trim (
    .clk(clk), .rst_n(rst_n), .load(load), .trim_in(trim_in),
    .t3(t3), .t2(t2), .t1(t1), .t0(t0)
  );

  initial begin
    #10.0 rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
    #50.0;
    for (int i = 0; i < 4; i++)
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1)
        unknowns++;
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
