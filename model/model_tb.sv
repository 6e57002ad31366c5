// Command-line top of the real-number model: clock, reset, stimulus and codes.
`timescale 1ns / 1ps
module model_tb;

  import yelcap_sar_text::*;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam real HALF_PERIOD_NS  = CLOCK_PERIOD_NS / 2.0;
  localparam int  FRAME_CYCLES    = 16;
  localparam real FRAME_NS        = FRAME_CYCLES * CLOCK_PERIOD_NS;
  localparam real STEP_NS         = 0.25;
  localparam int  RESET_CYCLES    = 4;
  localparam real COMMON_MODE_V   = 0.6;
  localparam real NS              = 1e-9;
  localparam real PI              = 3.14159265358979323846;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  real        vin_p = COMMON_MODE_V;
  real        vin_n = COMMON_MODE_V;
  logic [9:0] data;
  logic       valid;

  yelcap_sar_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .vin_p (vin_p),
    .vin_n (vin_n),
    .data  (data),
    .valid (valid)
  );

  // COMMAND LINE
  string stimulus;
  int    conversions = 0;
  real   start_v;
  real   stop_v;
  real   amplitude_v;
  real   frequency_hz;
  real   level_p[$];
  real   level_n[$];
  int    codes_file;

  function automatic real number_plusarg(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "+%s= is not given", name);
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  task automatic read_levels(string path);
    int     file;
    int     line_number = 0;
    string  line;
    words_t words;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the levels file %s", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0 || is_comment(line)) continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]))
        $fatal(1, "%s:%0d: not a vinp and a vinn: %s", path, line_number, line);
      level_p.push_back(words[0].atoreal());
      level_n.push_back(words[1].atoreal());
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    real   count;
    if ($test$plusargs("conversions=")) begin
      count = number_plusarg("conversions");
      if (count != $floor(count) || count < 1) $fatal(1, "+conversions= needs a whole number above 0");
      conversions = int'(count);
    end
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "+stimulus=levels, ramp or sine is not given");
    case (stimulus)
      "levels": begin
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "+levels=FILE is not given");
        read_levels(path);
        if (level_p.size() == 0) $fatal(1, "%s holds no levels", path);
        if (conversions == 0) conversions = level_p.size();
        if (conversions != level_p.size())
          $fatal(1, "+conversions=%0d but %s holds %0d levels", conversions, path, level_p.size());
      end
      "ramp": begin
        start_v = number_plusarg("start_v");
        stop_v  = number_plusarg("stop_v");
      end
      "sine": begin
        amplitude_v  = number_plusarg("amplitude_v");
        frequency_hz = number_plusarg("frequency_hz");
      end
      default: $fatal(1, "+stimulus=%s is none of levels, ramp and sine", stimulus);
    endcase
    if (conversions == 0) $fatal(1, "+conversions=N is not given");
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "+codes=FILE is not given");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", path);
  end

  // SAMPLING EDGES
  // The first sampling edge is t = 0 of the input, and every later one must
  // fall on the 16-cycle frame that it starts.
  real sample_zero_ns;
  bit  sampled_once = 1'b0;
  int  samples      = 0;

  // $realtime is copied before any arithmetic, because Verilator 5.046 truncates
  // it to whole nanoseconds where it is an operand of a product.
  always @(negedge model.track) begin
    real now_ns;
    now_ns = $realtime;
    if (!rst_n) begin
      // track falls with reset, which is no sampling edge
    end else if (!sampled_once) begin
      sample_zero_ns = now_ns;
      sampled_once   = 1'b1;
    end else if (now_ns != sample_zero_ns + samples * FRAME_NS) begin
      $fatal(1, "sampling edge at %0.3f ns is off the %0d-cycle frame", now_ns, FRAME_CYCLES);
    end
    samples++;
  end

  // INPUT
  // The legs move over the clock period that ends at each sampling edge, which
  // covers the model's tracking window, and hold elsewhere.
  // Until the first sampling edge every rising edge is taken as t = 0, so the
  // window before that edge already carries the phase of the first conversion.
  function automatic real vdiff_at(real time_s);
    if (stimulus == "ramp") return start_v + (stop_v - start_v) * time_s / (conversions * FRAME_NS * NS);
    return amplitude_v * $sin(2.0 * PI * frequency_hz * time_s);
  endfunction

  task automatic drive(real edge_ns);
    real now_ns = $realtime;
    real time_s = (now_ns - (sampled_once ? sample_zero_ns : edge_ns)) * NS;
    real vdiff;
    int  level;
    if (stimulus == "levels") begin
      level = samples < conversions ? samples : conversions - 1;
      vin_p = level_p[level];
      vin_n = level_n[level];
    end else begin
      vdiff = vdiff_at(time_s);
      vin_p = COMMON_MODE_V + 0.5 * vdiff;
      vin_n = COMMON_MODE_V - 0.5 * vdiff;
    end
  endtask

  // A ramp and a level are linear over any span, and the model takes the input as
  // linear between its changes, so only a sine needs the fine grid.
  task automatic hold_or_move(bit moving, real span_ns, real edge_ns);
    real step_ns = stimulus == "sine" ? STEP_NS : span_ns;
    if (!moving) begin
      #(span_ns);
      return;
    end
    drive(edge_ns);
    for (int step = 0; step < $rtoi(span_ns / step_ns + 0.5); step++) begin
      #(step_ns);
      drive(edge_ns);
    end
  endtask

  // CODES
  int codes = 0;

  task automatic take_code();
    $fdisplay(codes_file, "%0d", data);
    codes++;
    if (codes == conversions) begin
      $fclose(codes_file);
      $display("conversions = %0d", codes);
      $finish;
    end
  endtask

  // RESET
  initial begin
    #(RESET_CYCLES * CLOCK_PERIOD_NS + 0.3 * CLOCK_PERIOD_NS);
    rst_n = 1'b1;
  end

  // CLOCK
  int periods = 0;

  initial begin
    real next_edge_ns;
    bit  moving;
    #(HALF_PERIOD_NS);
    forever begin
      next_edge_ns = $realtime;
      next_edge_ns += CLOCK_PERIOD_NS;
      clk = 1'b1;
      #(STEP_NS);
      moving = !sampled_once || next_edge_ns == sample_zero_ns + samples * FRAME_NS;
      hold_or_move(moving, HALF_PERIOD_NS - STEP_NS, next_edge_ns);
      clk = 1'b0;
      if (valid) take_code();
      hold_or_move(moving, HALF_PERIOD_NS, next_edge_ns);
      periods++;
      if (periods > 2 * FRAME_CYCLES * (conversions + 2) + RESET_CYCLES)
        $fatal(1, "%0d of %0d conversions after %0d clock periods", codes, conversions, periods);
    end
  end

endmodule
