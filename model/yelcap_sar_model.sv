// Real-number model of yelcap_sar around the RTL of its SAR logic.
`timescale 1ns / 1ps

// TEXT FILES
package yelcap_sar_text;

  typedef string words_t[$];

  function automatic words_t split(string line);
    words_t words;
    string  word = "";
    for (int i = 0; i < line.len(); i++) begin
      byte character = line.getc(i);
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, digits with an optional point, optional exponent
  function automatic bit is_number(string word);
    int  i = 0;
    int  digits = 0;
    if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
    while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
    if (i < word.len() && word.getc(i) == ".") begin
      i++;
      while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
      i++;
      digits = 0;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
      while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  function automatic bit is_comment(string line);
    return line.len() > 0 && line.getc(0) == "#";
  endfunction

endpackage

module yelcap_sar_model #(
  parameter string PARAMS_PLUSARG = "params"  // plusarg that names the parameter file
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin_p,
  input  real        vin_n,
  output logic [9:0] data,
  output logic       valid
);

  import yelcap_sar_text::*;

  localparam int  BITS         = 10;
  localparam int  P            = 0;
  localparam int  N            = 1;
  localparam int  TABLE_POINTS = 16;
  localparam real NS           = 1e-9;   // time unit in seconds
  localparam real BOLTZMANN    = 1.380649e-23;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real PI           = 3.14159265358979323846;

  // The held value is integrated over this last part of the tracking phase,
  // starting from the input at its start. Loading checks that it spans at least
  // 25 time constants at the largest Ron.
  localparam real TRACK_WINDOW_NS = 40.0;
  localparam int  HISTORY         = 1024;  // input changes kept per leg

  // SAR LOGIC
  logic       comp = 1'b0;
  logic       track;
  logic       lsb_rst;
  logic       comp_clk;
  logic [9:0] ctl_p;
  logic [9:0] ctl_n;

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

  function automatic logic [9:0] ctl(int side);
    return side == P ? ctl_p : ctl_n;
  endfunction

  // PARAMETERS
  localparam int RON      = 0;
  localparam int PEDESTAL = 1;
  localparam int LEAK     = 2;
  localparam int CHARGE_P = 3;
  localparam int CHARGE_N = 4;
  localparam int CURVES   = 5;

  real vref_v;
  real temp_c;
  real source_ohm;
  bit  noise_on;
  real offset_v;
  real noise_v;
  real ctop_f[2];
  real weight_v[2][BITS];
  real curve_vin[CURVES][TABLE_POINTS];
  real curve_value[CURVES][TABLE_POINTS];
  int  curve_points[CURVES];

  string parameter_file;
  real   entries[string];

  function automatic real take(string name);
    real value;
    if (!entries.exists(name)) $fatal(1, "%s: %s is missing", parameter_file, name);
    value = entries[name];
    entries.delete(name);
    return value;
  endfunction

  function automatic int take_count(string table_name);
    real count = take({table_name, "_count"});
    if (count != $floor(count) || count < 1 || count > TABLE_POINTS)
      $fatal(1, "%s: %s_count is %g, not a whole number from 1 to %0d", parameter_file, table_name, count, TABLE_POINTS);
    return int'(count);
  endfunction

  function automatic void take_curve(int curve, string table_name, string axis_name, string value_name, int count);
    for (int i = 0; i < count; i++) begin
      curve_vin[curve][i]   = take($sformatf("%s_vin_%0d_v", axis_name, i));
      curve_value[curve][i] = take($sformatf("%s_%0d_%s", table_name, i, value_name));
      if (i > 0 && curve_vin[curve][i] <= curve_vin[curve][i - 1])
        $fatal(1, "%s: %s_vin_%0d_v does not ascend", parameter_file, axis_name, i);
    end
    curve_points[curve] = count;
  endfunction

  task automatic read_entries(string path);
    int     file;
    int     line_number = 0;
    string  line;
    words_t words;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0 || is_comment(line)) continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "%s:%0d: not a name and a number: %s", path, line_number, line);
      if (entries.exists(words[0])) $fatal(1, "%s:%0d: %s is repeated", path, line_number, words[0]);
      entries[words[0]] = words[1].atoreal();
    end
    $fclose(file);
  endtask

  task automatic load_parameters(string path);
    int    count;
    string name;
    real   noise_switch;
    real   largest_ctop;
    real   largest_tau;
    parameter_file = path;
    read_entries(path);

    vref_v     = take("vref_v");
    temp_c     = take("temp_c");
    source_ohm = take("source_ohm");
    offset_v   = take("offset_v");
    noise_v    = take("noise_v");
    ctop_f[P]  = take("ctop_p_f");
    ctop_f[N]  = take("ctop_n_f");
    noise_switch = take("noise_on");
    if (noise_switch != 0.0 && noise_switch != 1.0) $fatal(1, "%s: noise_on must be 0 or 1", path);
    noise_on = noise_switch == 1.0;
    for (int k = 0; k < BITS; k++) begin
      weight_v[P][k] = take($sformatf("weight_p_%0d_v", k));
      weight_v[N][k] = take($sformatf("weight_n_%0d_v", k));
    end

    take_curve(RON, "ron", "ron", "ohm", take_count("ron"));
    take_curve(PEDESTAL, "pedestal", "pedestal", "v", take_count("pedestal"));
    take_curve(LEAK, "leak", "leak", "a", take_count("leak"));
    count = take_count("charge");
    for (int i = 0; i < count; i++) begin
      curve_vin[CHARGE_P][i]   = take($sformatf("charge_vin_%0d_v", i));
      curve_vin[CHARGE_N][i]   = curve_vin[CHARGE_P][i];
      curve_value[CHARGE_P][i] = take($sformatf("charge_p_%0d_c", i));
      curve_value[CHARGE_N][i] = take($sformatf("charge_n_%0d_c", i));
      if (i > 0 && curve_vin[CHARGE_P][i] <= curve_vin[CHARGE_P][i - 1])
        $fatal(1, "%s: charge_vin_%0d_v does not ascend", path, i);
    end
    curve_points[CHARGE_P] = count;
    curve_points[CHARGE_N] = count;

    if (entries.first(name) != 0) $fatal(1, "%s: unknown name %s", path, name);

    if (ctop_f[P] <= 0.0 || ctop_f[N] <= 0.0) $fatal(1, "%s: ctop_p_f and ctop_n_f must be positive", path);
    if (temp_c + ZERO_CELSIUS <= 0.0) $fatal(1, "%s: temp_c is below absolute zero", path);
    largest_ctop = ctop_f[P] > ctop_f[N] ? ctop_f[P] : ctop_f[N];
    largest_tau  = 0.0;
    for (int i = 0; i < curve_points[RON]; i++) begin
      real ohm = source_ohm + curve_value[RON][i];
      if (ohm <= 0.0) $fatal(1, "%s: source_ohm plus ron_%0d_ohm is not positive", path, i);
      if (ohm * largest_ctop > largest_tau) largest_tau = ohm * largest_ctop;
    end
    if (TRACK_WINDOW_NS * NS < 25.0 * largest_tau)
      $fatal(1, "%s: the tracking window of %g ns is under 25 time constants", path, TRACK_WINDOW_NS);
  endtask

  // TABLES
  // Linear between points, flat beyond the ends.
  function automatic real lookup(int curve, real vin);
    int last = curve_points[curve] - 1;
    if (vin <= curve_vin[curve][0]) return curve_value[curve][0];
    if (vin >= curve_vin[curve][last]) return curve_value[curve][last];
    for (int i = 1; i <= last; i++) begin
      if (vin <= curve_vin[curve][i]) begin
        real fraction = (vin - curve_vin[curve][i - 1]) / (curve_vin[curve][i] - curve_vin[curve][i - 1]);
        return curve_value[curve][i - 1] + fraction * (curve_value[curve][i] - curve_value[curve][i - 1]);
      end
    end
    return curve_value[curve][last];
  endfunction

  // RANDOM DRAWS
  // xorshift64 seeded through splitmix64, the one source of every draw of the model
  logic [63:0] random_state;

  function automatic void seed_random(int seed);
    logic [63:0] mixed = 64'(seed) + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    random_state = mixed == 64'd0 ? 64'd1 : mixed;
  endfunction

  // in (0, 1]
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 1.0) * (2.0 ** -53);
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    real angle  = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  initial begin
    string path;
    int    seed;
    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, path)) $fatal(1, "+%s=FILE is not given", PARAMS_PLUSARG);
    load_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed_random(seed);
  end

  // INPUT HISTORY
  // Each leg is taken as moving linearly between two of its changes.
  real history_time[2][HISTORY];
  real history_vin[2][HISTORY];
  int  history_newest[2]  = '{-1, -1};
  int  history_entries[2] = '{0, 0};

  // $realtime is copied before any arithmetic, because Verilator 5.046 truncates
  // it to whole nanoseconds where it is an operand of a product.
  function automatic void record(int side, real vin);
    int slot = (history_newest[side] + 1) % HISTORY;
    history_time[side][slot] = $realtime;
    history_vin[side][slot]  = vin;
    history_newest[side]     = slot;
    if (history_entries[side] < HISTORY) history_entries[side]++;
  endfunction

  initial begin
    record(P, vin_p);
    record(N, vin_n);
  end

  always @(vin_p) record(P, vin_p);
  always @(vin_n) record(N, vin_n);

  // TRACKING THROUGH RON
  // tau = (source_ohm + Ron(vin)) * ctop, solved exactly for an input that is
  // linear over the step.
  function automatic real track_step(int side, real top, real vin_start, real vin_end, real span_ns);
    real tau;
    real decay;
    real lag;
    if (span_ns <= 0.0) return top;
    tau   = (source_ohm + lookup(RON, 0.5 * (vin_start + vin_end))) * ctop_f[side];
    decay = $exp(-span_ns * NS / tau);
    lag   = (vin_end - vin_start) / (span_ns * NS) * tau;
    return vin_end - lag + (top - vin_start + lag) * decay;
  endfunction

  // newest change at or before time_ns, or the oldest one kept
  function automatic int entry_at(int side, real time_ns);
    int slot = history_newest[side];
    for (int seen = 1; seen < history_entries[side] && history_time[side][slot] > time_ns; seen++)
      slot = (slot + HISTORY - 1) % HISTORY;
    return slot;
  endfunction

  function automatic real tracked(int side, real sample_ns);
    real start_ns = sample_ns - TRACK_WINDOW_NS;
    int  last     = entry_at(side, sample_ns);
    int  slot     = entry_at(side, start_ns);
    real time_ns  = history_time[side][slot];
    real vin      = history_vin[side][slot];
    real top;

    if (time_ns > start_ns && history_entries[side] == HISTORY)
      $fatal(1, "the input changed more than %0d times in the tracking window", HISTORY);

    // input at the start of the window
    if (slot != last && time_ns < start_ns) begin
      int next = (slot + 1) % HISTORY;
      vin     += (history_vin[side][next] - vin) * (start_ns - time_ns) / (history_time[side][next] - time_ns);
      time_ns  = start_ns;
    end
    top = vin;

    while (slot != last) begin
      slot    = (slot + 1) % HISTORY;
      top     = track_step(side, top, vin, history_vin[side][slot], history_time[side][slot] - time_ns);
      time_ns = history_time[side][slot];
      vin     = history_vin[side][slot];
    end
    return track_step(side, top, vin, vin, sample_ns - time_ns);
  endfunction

  // SAMPLING
  real         sample_ns;
  real         sampled_vin[2];
  real         held_v[2];
  logic [9:0]  sampled_ctl[2];
  real         top_m_p;
  real         top_m_n;

  // A leg may change at the sampling edge after this process has run, so the
  // held value is worked out one time step later from the changes up to the edge.
  always @(negedge track) begin
    sample_ns      = $realtime;
    sampled_ctl[P] = ctl_p;
    sampled_ctl[N] = ctl_n;
    #1ps;
    for (int side = P; side <= N; side++) begin
      sampled_vin[side] = history_vin[side][entry_at(side, sample_ns)];
      held_v[side]      = tracked(side, sample_ns);

      // sampling pedestal
      held_v[side] += lookup(PEDESTAL, sampled_vin[side]);

      // kT/C
      if (noise_on)
        held_v[side] += gaussian() * $sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / ctop_f[side]);
    end
    top_m_p = held_v[P];
    top_m_n = held_v[N];
  end

  // TOP PLATE DURING THE CONVERSION
  function automatic real top_m(int side, real decision_ns);
    logic [9:0] now_ctl = ctl(side);
    real        top     = held_v[side];

    // charge redistribution
    for (int k = 0; k < BITS; k++)
      top -= weight_v[side][k] * (real'(now_ctl[k]) - real'(sampled_ctl[side][k]));

    // comparator input charge
    top -= lookup(side == P ? CHARGE_P : CHARGE_N, sampled_vin[side]) / ctop_f[side];

    // droop from leakage
    top += lookup(LEAK, sampled_vin[side]) * (decision_ns - sample_ns) * NS / ctop_f[side];
    return top;
  endfunction

  // COMPARATOR
  // The decision holds on comp until the next rising edge of comp_clk.
  always @(posedge comp_clk) begin
    real decision_ns;
    real noise;
    decision_ns = $realtime;
    noise       = noise_on ? noise_v * gaussian() : 0.0;
    top_m_p     = top_m(P, decision_ns);
    top_m_n     = top_m(N, decision_ns);
    comp        = top_m_p - top_m_n + offset_v + noise > 0.0;
  end

endmodule
