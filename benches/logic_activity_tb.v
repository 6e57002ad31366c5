`timescale 1ns / 1ps
module tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg comp = 1'b0;
  wire track, lsb_rst, comp_clk, valid;
  wire [9:0] ctl_p, ctl_n, data;

  sar_logic dut (.clk(clk), .rst_n(rst_n), .comp(comp), .track(track), .lsb_rst(lsb_rst), .comp_clk(comp_clk),
                 .ctl_p(ctl_p), .ctl_n(ctl_n), .data(data), .valid(valid));

  always #31.25 clk = ~clk;

  // Decisions of a mid-scale input: 1, 0, 1, 0, ... from the MSB down.
  always @(negedge clk) comp <= ~comp;

  initial begin
    #100 rst_n = 1'b1;
    wait (track === 1'b1);
    @(negedge track);
    // ONE CONVERSION
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #1000 $dumpflush;
    $finish;
  end
endmodule
