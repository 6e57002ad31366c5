// Self-checking bench of sar_logic inside the real-number model, with two weight sets.
`timescale 1ns / 1ps

module logic_bench;

  localparam real CLOCK_PERIOD_NS = 62.5;

  logic clk = 1'b0;

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  int failures[2];
  int checks[2];
  int conversions[2];
  int resets[2];
  bit done[2];

  logic_lane #(.PARAMS_PLUSARG("params_ideal"), .NAME("ideal weights"), .SEED(64'h9E3779B97F4A7C15)) ideal (
    .clk         (clk),
    .failures    (failures[0]),
    .checks      (checks[0]),
    .conversions (conversions[0]),
    .resets      (resets[0]),
    .done        (done[0])
  );

  logic_lane #(.PARAMS_PLUSARG("params_unequal"), .NAME("unequal weights"), .SEED(64'hD1B54A32D192ED03)) unequal (
    .clk         (clk),
    .failures    (failures[1]),
    .checks      (checks[1]),
    .conversions (conversions[1]),
    .resets      (resets[1]),
    .done        (done[1])
  );

  initial begin
    wait (done[0] && done[1]);
    $display("logic bench: %0d checks in %0d conversions and %0d resets", checks[0] + checks[1],
             conversions[0] + conversions[1], resets[0] + resets[1]);
    $display("failures = %0d", failures[0] + failures[1]);
    $finish;
  end

endmodule

// Signals of 1 to 10 bits are compared as int.
/* verilator lint_off WIDTHEXPAND */
module logic_lane #(
  parameter string       PARAMS_PLUSARG = "params",  // plusarg that names the lane's parameter file
  parameter string       NAME           = "lane",
  parameter logic [63:0] SEED           = 64'd1
) (
  input  logic clk,
  output int   failures,
  output int   checks,
  output int   conversions,
  output int   resets,
  output bit   done
);

  localparam int         BITS               = 10;
  localparam int         FRAME_CYCLES       = 16;
  localparam int         REGISTER_CYCLE     = BITS;   // the code is registered entering this cycle
  localparam int         FIRST_SAMPLE_EDGE  = 9;      // rising edges from rst_n release to the first sampling
  localparam int         FIRST_TRACK_EDGE   = 3;      // rising edge after rst_n release that starts tracking
  localparam logic [9:0] MID_CODE           = 10'd512;
  localparam logic [9:0] MID_CODE_N         = ~MID_CODE;
  localparam real        CLOCK_PERIOD_NS    = 62.5;
  localparam real        HALF_PERIOD_NS     = CLOCK_PERIOD_NS / 2.0;
  localparam real        SETTLE_NS          = 1.0;    // check point after each clock edge
  localparam real        COMMON_MODE_V      = 0.6;
  localparam int         RANDOM_INPUTS      = 300;
  localparam int         NO_CLIP            = -1;

  logic       rst_n = 1'b0;
  real        vin_p = COMMON_MODE_V;
  real        vin_n = COMMON_MODE_V;
  logic [9:0] data;
  logic       valid;

  initial begin
    failures    = 0;
    checks      = 0;
    conversions = 0;
    resets      = 0;
    done        = 1'b0;
  end

  yelcap_sar_model #(.PARAMS_PLUSARG(PARAMS_PLUSARG)) model (
    .clk   (clk),
    .rst_n (rst_n),
    .vin_p (vin_p),
    .vin_n (vin_n),
    .data  (data),
    .valid (valid)
  );

  // CHECKS
  function automatic void check(bit passed, string what);
    real now_ns = $realtime;
    checks++;
    if (!passed) begin
      failures++;
      $display("failure at %0.3f ns, %s: %s", now_ns, NAME, what);
    end
  endfunction

  function automatic void check_value(string signal, int value, int expected, string where);
    check(value == expected, $sformatf("%s: %s is %0d, expected %0d", where, signal, value, expected));
  endfunction

  // REFERENCE SEARCH
  // A binary search over the DAC of the model's own weights: each trial code
  // keeps its bit when vinp - vinn is above the DAC's differential step.
  real        pair_weight_v[BITS];
  real        vref_v;
  logic [9:0] expected_trial[BITS];
  bit         expected_decision[BITS];
  logic [9:0] expected_code;
  logic [9:0] previous_code;

  function automatic real dac_v(logic [9:0] code);
    real step_v = 0.0;
    for (int k = 0; k < BITS; k++) step_v += pair_weight_v[k] * (real'(code[k]) - real'(MID_CODE[k]));
    return step_v;
  endfunction

  function automatic void reference(real vdiff);
    logic [9:0] code = '0;
    logic [9:0] trial;
    for (int step = 0; step < BITS; step++) begin
      trial                   = code | (10'd1 << (BITS - 1 - step));
      expected_trial[step]    = trial;
      expected_decision[step] = vdiff > dac_v(trial);
      if (expected_decision[step]) code = trial;
    end
    expected_code = code;
  endfunction

  // OWN RANDOM INPUTS
  logic [63:0] random_state = SEED;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return real'(random_state >> 11) * (2.0 ** -53);
  endfunction

  // INPUT
  function automatic void apply(real vdiff);
    vin_p = COMMON_MODE_V + 0.5 * vdiff;
    vin_n = COMMON_MODE_V - 0.5 * vdiff;
  endfunction

  // EDGES IN A FRAME
  int comp_clk_rises;
  int comp_clk_rises_clk_high;
  int valid_rises;
  int track_falls;
  int lsb_rst_rises;

  always @(posedge model.comp_clk) begin
    comp_clk_rises++;
    if (clk) comp_clk_rises_clk_high++;
  end

  always @(posedge valid) valid_rises++;
  always @(negedge model.track) track_falls++;
  always @(posedge model.lsb_rst) lsb_rst_rises++;

  function automatic void clear_edges();
    comp_clk_rises          = 0;
    comp_clk_rises_clk_high = 0;
    valid_rises             = 0;
    track_falls             = 0;
    lsb_rst_rises           = 0;
  endfunction

  function automatic void check_edges(string where, int comp_clk_expected, int valid_expected, int lsb_rst_expected);
    check_value("rising edges of comp_clk", comp_clk_rises, comp_clk_expected, where);
    check_value("rising edges of comp_clk while clk is high", comp_clk_rises_clk_high, 0, where);
    check_value("rising edges of valid", valid_rises, valid_expected, where);
    check_value("falling edges of track", track_falls, 1, where);
    check_value("rising edges of lsb_rst", lsb_rst_rises, lsb_rst_expected, where);
    clear_edges();
  endfunction

  // RESET VALUES
  // Reset holds; tracking starts on the third rising edge after the release.
  function automatic void check_reset_values(string where, bit tracking = 1'b0);
    check_value("track", model.track, tracking, where);
    check_value("lsb_rst", model.lsb_rst, tracking, where);
    check_value("comp_clk", model.comp_clk, 0, where);
    check_value("valid", valid, 0, where);
    check_value("data", data, 0, where);
    check_value("ctl_p", model.ctl_p, MID_CODE, where);
    check_value("ctl_n", model.ctl_n, MID_CODE_N, where);
  endfunction

  // ONE FRAME, CYCLE BY CYCLE
  function automatic void check_half_cycle(int cycle, bit clk_low, int clip);
    bit         deciding = cycle < REGISTER_CYCLE;
    logic [9:0] ctl      = deciding ? expected_trial[cycle] : MID_CODE;
    logic [9:0] ctl_n    = ~ctl;
    string      where    = $sformatf("cycle %0d, clk high", cycle);
    if (clk_low) where = $sformatf("cycle %0d, clk low", cycle);
    check_value("track", model.track, !deciding, where);
    check_value("valid", valid, cycle == REGISTER_CYCLE, where);
    check_value("comp_clk", model.comp_clk, clk_low && deciding, where);
    check_value("lsb_rst", model.lsb_rst, clk_low ? cycle >= REGISTER_CYCLE : cycle > REGISTER_CYCLE, where);
    check_value("ctl_p", model.ctl_p, ctl, where);
    check_value("ctl_n", model.ctl_n, ctl_n, where);
    check_value("data", data, deciding ? previous_code : expected_code, where);
    if (clk_low && deciding) check_value("comp", model.comp, expected_decision[cycle], where);
    if (cycle == REGISTER_CYCLE && clip != NO_CLIP) check_value("data of an over-range input", data, clip, where);
  endfunction

  // Entered SETTLE_NS after a sampling edge, with vdiff on the legs since the
  // last frame, and left SETTLE_NS after the next one. abort_after_ns >= 0
  // asserts rst_n that long after the sampling edge and leaves at once.
  task automatic frame(real vdiff, real next_vdiff, int clip, real abort_after_ns);
    real sample_edge_ns;
    real now_ns;
    real check_ns;
    now_ns         = $realtime;
    sample_edge_ns = now_ns - SETTLE_NS;
    reference(vdiff);
    apply(next_vdiff);
    clear_edges();

    for (int half = 0; half <= 2 * FRAME_CYCLES; half++) begin
      if (half > 0) begin
        now_ns   = $realtime;
        check_ns = sample_edge_ns + half * HALF_PERIOD_NS + SETTLE_NS;
        if (abort_after_ns >= 0.0 && sample_edge_ns + abort_after_ns < check_ns) begin
          #(sample_edge_ns + abort_after_ns - now_ns);
          rst_n = 1'b0;
          return;
        end
        #(check_ns - now_ns);
      end
      if (half < 2 * FRAME_CYCLES) check_half_cycle(half / 2, half % 2 == 1, clip);
    end

    check_edges("frame", BITS, 1, 1);
    previous_code = expected_code;
    conversions++;
  endtask

  // RESET
  // Entered just after rst_n falls, or at power-up. The release comes
  // release_after_ns after the last rising edge of the hold, and the first
  // frame starts at the sampling edge.
  task automatic reset_and_release(int hold_cycles, real release_after_ns, real first_vdiff, bit power_up);
    apply(first_vdiff);
    if (power_up) begin
      // Flops start at 0 in this simulator with no reset edge at time 0, so the
      // checks begin once each flop has seen a clock edge in reset.
      @(posedge clk);
      @(negedge clk);
      #(SETTLE_NS);
    end else begin
      #(SETTLE_NS);
      check_reset_values("just after rst_n fell");
      resets++;
    end
    clear_edges();

    repeat (hold_cycles) begin
      @(posedge clk);
      #(SETTLE_NS);
      check_reset_values("rst_n low, clk high");
      @(negedge clk);
      #(SETTLE_NS);
      check_reset_values("rst_n low, clk low");
    end

    @(posedge clk);
    #(release_after_ns);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count < FIRST_SAMPLE_EDGE; edge_count++) begin
      @(posedge clk);
      #(SETTLE_NS);
      check_reset_values($sformatf("rising edge %0d after release, clk high", edge_count), edge_count >= FIRST_TRACK_EDGE);
      @(negedge clk);
      #(SETTLE_NS);
      check_reset_values($sformatf("rising edge %0d after release, clk low", edge_count), edge_count >= FIRST_TRACK_EDGE);
    end
    @(posedge clk);
    #(SETTLE_NS);
    check_edges("from reset to the first sampling edge", 0, 0, 1);
    previous_code = '0;
  endtask

  // PROGRAM
  real vdiffs[$];
  int  clips[$];

  function automatic void add(real vdiff, int clip);
    vdiffs.push_back(vdiff);
    clips.push_back(clip);
  endfunction

  // reset cases: abort time after the sampling edge, hold cycles, release offset
  localparam int  RESET_CASES = 7;
  localparam real ABORT_AFTER_NS[RESET_CASES]   = '{5.3, 3 * CLOCK_PERIOD_NS + 40.2, 5 * CLOCK_PERIOD_NS,
                                                    9 * CLOCK_PERIOD_NS + 33.0, 10 * CLOCK_PERIOD_NS + 12.5,
                                                    13 * CLOCK_PERIOD_NS + 50.0, 15 * CLOCK_PERIOD_NS + 61.9};
  localparam int  HOLD_CYCLES[RESET_CASES]      = '{2, 3, 2, 1, 2, 4, 1};
  localparam real RELEASE_AFTER_NS[RESET_CASES] = '{17.1, 45.6, 3.3, 58.9, 29.0, 40.0, 0.7};

  localparam int TRANSITIONS = 14;
  localparam int TRANSITION_CODES[TRANSITIONS] = '{1, 2, 255, 256, 257, 384, 511, 512, 513, 640, 767, 768, 1022, 1023};

  initial begin
    real lsb_v;
    real nudge_v;

    #(SETTLE_NS);
    for (int k = 0; k < BITS; k++) pair_weight_v[k] = model.weight_v[0][k] + model.weight_v[1][k];
    vref_v  = model.vref_v;
    lsb_v   = pair_weight_v[0];
    nudge_v = 1e-3 * lsb_v;

    // mid-scale, where 0 V is a tie that keeps comp low, and both ends
    add(0.0, NO_CLIP);
    add(0.5 * lsb_v, NO_CLIP);
    add(-0.5 * lsb_v, NO_CLIP);
    add(-vref_v, NO_CLIP);
    add(vref_v, NO_CLIP);

    // either side of transitions of the model's DAC
    for (int i = 0; i < TRANSITIONS; i++) begin
      add(dac_v(10'(TRANSITION_CODES[i])) - nudge_v, NO_CLIP);
      add(dac_v(10'(TRANSITION_CODES[i])) + nudge_v, NO_CLIP);
    end

    // over range
    add(1.3, 1023);
    add(-1.3, 0);
    add(2.0, 1023);
    add(-2.0, 0);

    repeat (RANDOM_INPUTS) add((2.0 * uniform() - 1.0) * 1.25, NO_CLIP);

    reset_and_release(3, 20.3, vdiffs[0], 1'b1);
    for (int i = 0; i < vdiffs.size(); i++)
      frame(vdiffs[i], i + 1 < vdiffs.size() ? vdiffs[i + 1] : vdiffs[0], clips[i], -1.0);

    // rst_n in mid-conversion, then the next whole conversion
    for (int r = 0; r < RESET_CASES; r++) begin
      frame(vdiffs[r], vdiffs[r + 1], clips[r], ABORT_AFTER_NS[r]);
      reset_and_release(HOLD_CYCLES[r], RELEASE_AFTER_NS[r], vdiffs[RESET_CASES + r], 1'b0);
      frame(vdiffs[RESET_CASES + r], vdiffs[r + 1], clips[RESET_CASES + r], -1.0);
    end

    $display("%s: %0d checks in %0d conversions and %0d resets", NAME, checks, conversions, resets);
    done = 1'b1;
  end

endmodule
/* verilator lint_on WIDTHEXPAND */
