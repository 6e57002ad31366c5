// Reset test of sar_logic in Icarus: outputs that are x or z during and after reset.
`timescale 1ns / 1ps
module reset_test;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam int  RESET_CYCLES    = 4;
  localparam int  RUN_CYCLES      = 48;
  localparam real SETTLE_NS       = 1.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp;
  logic       track;
  logic       lsb_rst;
  logic       comp_clk;
  logic [9:0] ctl_p;
  logic [9:0] ctl_n;
  logic [9:0] data;
  logic       valid;

  sar_logic logic_core (
    .clk      (clk),
    .rst_n    (rst_n),
    .comp     (comp),
    .track    (track),
    .lsb_rst  (lsb_rst),
    .comp_clk (comp_clk),
    .ctl_p    (ctl_p),
    .ctl_n    (ctl_n),
    .data     (data),
    .valid    (valid)
  );

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // COMPARATOR
  // A known, changing decision from a 16-bit LFSR, set away from the clock edges.
  logic [15:0] lfsr = 16'hACE1;

  initial comp = 1'b0;

  always @(negedge clk) begin
    #(5.0);
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp = lfsr[0];
  end

  // UNKNOWN OUTPUTS
  int unknowns = 0;
  int points   = 0;

  task automatic count(bit value_unknown, string name, string phase);
    if (value_unknown) begin
      unknowns++;
      $display("unknown at %0.3f ns, %s: %s", $realtime, phase, name);
    end
  endtask

  task automatic sample(string phase);
    points++;
    count($isunknown(track), "track", phase);
    count($isunknown(lsb_rst), "lsb_rst", phase);
    count($isunknown(comp_clk), "comp_clk", phase);
    count($isunknown(ctl_p), "ctl_p", phase);
    count($isunknown(ctl_n), "ctl_n", phase);
    count($isunknown(data), "data", phase);
    count($isunknown(valid), "valid", phase);
  endtask

  // The nonblocking assignment lets every process reach its event control
  // first, so the time-0 fall of rst_n is seen as an edge.
  initial begin
    rst_n <= 1'b0;
    #(SETTLE_NS);
    sample("rst_n low at time 0");
    repeat (RESET_CYCLES) begin
      @(posedge clk);
      #(SETTLE_NS);
      sample("rst_n low, clk high");
      @(negedge clk);
      #(SETTLE_NS);
      sample("rst_n low, clk low");
    end

    @(posedge clk);
    #(20.3);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk);
      #(SETTLE_NS);
      sample("after release, clk high");
      @(negedge clk);
      #(SETTLE_NS);
      sample("after release, clk low");
    end

    $display("reset test: 7 outputs at %0d points", points);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
