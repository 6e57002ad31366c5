`timescale 1ns / 1ps
module tb;
  localparam integer CONVERSIONS = 8;
  localparam real CONVERSION_NS = 1000.0;  // 16 cycles of clk at 1 MS/s

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg comp = 1'b0;
  wire track, lsb_rst, comp_clk, valid;
  wire [9:0] ctl_p, ctl_n, data;

  reg [9:0] codes [0:CONVERSIONS - 1];
  reg [9:0] target = 10'd0;
  integer sampled = 0;
  integer checked = 0;
  integer mismatches = 0;

  sar_logic dut (.clk(clk), .rst_n(rst_n), .comp(comp), .track(track), .lsb_rst(lsb_rst), .comp_clk(comp_clk),
                 .ctl_p(ctl_p), .ctl_n(ctl_n), .data(data), .valid(valid));

  always #31.25 clk = ~clk;

  // INPUT CODES
  // Both ends, mid-scale on either side, alternating bits and two others.
  initial begin
    codes[0] = 10'd0;   codes[1] = 10'd1023; codes[2] = 10'd512; codes[3] = 10'd511;
    codes[4] = 10'd341; codes[5] = 10'd682;  codes[6] = 10'd137; codes[7] = 10'd886;
  end

  always @(negedge track) begin
    target  <= codes[sampled % CONVERSIONS];
    sampled <= sampled + 1;
  end

  // COMPARATOR
  // Decides 5 ns after comp_clk rises and holds the decision through its reset,
  // as the SR latch behind the StrongARM does.
  always @(posedge comp_clk) comp <= #5 (target >= ctl_p);

  // CHECK
  // data holds for a whole conversion after valid, so it is read as valid falls.
  // The fall out of reset comes before any conversion and is left out.
  always @(negedge valid) if (sampled > 0) begin
    checked = checked + 1;
    if (data !== target) begin
      mismatches = mismatches + 1;
      $display("conversion %0d: data %0d, expected %0d", checked, data, target);
    end
  end

  initial begin
    #100 rst_n = 1'b1;
    @(negedge track);

    // FULL CONVERSIONS
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(CONVERSIONS * CONVERSION_NS) $dumpflush;
    $display("conversions %0d mismatches %0d", checked, mismatches);
    $finish;
  end
endmodule
