// Successive-approximation control of yelcap_sar, one conversion in 16 cycles of clk.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,      // high when top_m_p is above top_m_n
  output logic       track,
  output logic       lsb_rst,
  output logic       comp_clk,
  output logic [9:0] ctl_p,
  output logic [9:0] ctl_n,
  output logic [9:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_DECISION = 4'd9;
  localparam logic [3:0] DONE          = 4'd10;
  localparam logic [9:0] MID_CODE      = 10'd512;

  // RESET SYNCHRONISER
  // rst_n asserts at once and releases on the second rising edge of clk.
  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_core_n = rst_sync[1];

  // IDLE
  // Reset leaves the converter in hold, so that the boost capacitors recharge
  // instead of leaking through a long tracking phase. The first rising edge
  // after the release starts the six tracking cycles of the first conversion.
  logic idle;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) idle <= 1'b1;
    else             idle <= 1'b0;
  end

  // CYCLE COUNTER
  // Held at cycle 10 while idle; track rises on leaving idle, as in cycles 10 to 15.
  logic [3:0] cycle;
  logic [3:0] next_cycle;

  assign next_cycle = cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) cycle <= DONE;
    else if (!idle)  cycle <= next_cycle;
  end

  // SUCCESSIVE APPROXIMATION
  // Entering cycle n (1 to 10) keeps or clears bit 10 - n from the decision
  // made at the falling edge of cycle n - 1, and sets the next trial bit.
  logic [9:0] code;
  logic [3:0] bit_index;

  assign bit_index = DONE - next_cycle;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      code  <= MID_CODE;
      data  <= '0;
      valid <= 1'b0;
      track <= 1'b0;
    end else begin
      valid <= 1'b0;
      track <= next_cycle >= DONE;
      if (next_cycle == DONE) begin
        data  <= {code[9:1], comp};
        valid <= 1'b1;
        code  <= MID_CODE;
      end else if (next_cycle != 4'd0 && next_cycle < DONE) begin
        code[bit_index]        <= comp;
        code[bit_index - 4'd1] <= 1'b1;
      end
    end
  end

  // COMPARATOR CLOCK
  // comp_clk is high while clk is low in cycles 0 to 9; comp_window changes
  // only while clk is high, so the gate cannot glitch.
  logic comp_window;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) comp_window <= 1'b0;
    else             comp_window <= next_cycle <= LAST_DECISION;
  end

  assign comp_clk = comp_window & ~clk;

  // TOP_L RESET
  // Armed at the falling edge of cycle 10, half a cycle after the DAC is back
  // at the sampling code; released together with track at the sampling edge.
  logic lsb_armed;

  always_ff @(negedge clk or negedge rst_core_n) begin
    if (!rst_core_n) lsb_armed <= 1'b1;
    else             lsb_armed <= cycle >= DONE;
  end

  assign lsb_rst = lsb_armed & track;

  // DAC CONTROL
  // Bottom plates of the P side sit on VREF where the code bit is 0; the N side is complementary.
  assign ctl_p = code;
  assign ctl_n = ~code;

endmodule
