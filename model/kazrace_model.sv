// Timed real-number model of the kazrace macro: stage delays, arbiter decision and resolution time.
`timescale 1ps/1fs

module kazrace_model (
  input  logic        clk,
  input  logic        sleep,
  input  logic [15:0] c,           // challenge, c[0] steers stage 0
  input  logic [4:0]  inj_top,
  input  logic [4:0]  inj_bottom,
  output logic        response,
  output logic        flag,
  output logic        valid
);

  localparam int STAGES = 16;
  localparam int STRAIGHT = 0, CROSSED = 1;
  localparam int TOP = 0, BOTTOM = 1;
  localparam int FALL = 0, RISE = 1;

  // Nominal delays are kept for four kinds of position: stage 0 fed by launch, the falling and
  // rising inner stages, and stage 15 loaded by the core.
  localparam int LAUNCH = 0, INNER_FALL = 1, INNER_RISE = 2, PATH_END = 3;

  // Below this the skew is taken as exactly balanced, so the resolution time stays finite.
  localparam real LEAST_SKEW_PS = 1.0e-6;

  localparam int FORCED_MAX = 256;

  // PARAMETERS
  real nominal [0:3][0:1][0:1];             // kind of position, configuration, side (ps)
  real sigma [0:1][0:1][0:1];               // output edge, configuration, side (ps)
  real delay [0:STAGES-1][0:1][0:1];        // position, configuration, side (ps)
  real pull [0:1][0:1];                     // output edge, configuration
  real offset, tau, step, jitter, skew_full, main_window, shadow_delay, output_delay, wake_delay;
  bit  delays_given;

  integer chip, jitter_seed, trace_file;

  // FORCED SKEWS
  logic [15:0] forced_challenge [0:FORCED_MAX-1];
  real         forced_skew [0:FORCED_MAX-1];
  integer      forced_count;
  logic [15:0] pinned_challenge [0:FORCED_MAX-1];
  integer      pinned_step [0:FORCED_MAX-1];
  real         pinned_skew [0:FORCED_MAX-1];
  integer      pinned_count;

  // STATE
  logic   rail_up, ready;
  logic   response_held, flag_held, valid_held;
  integer power_epoch = 0;
  integer race_index = 0;
  bit     parameters_read = 0;

  // OUTPUT ISOLATION
  assign response = (sleep === 1'b0) ? response_held : 1'b0;
  assign flag     = (sleep === 1'b0) ? flag_held : 1'b0;
  assign valid    = (sleep === 1'b0) ? valid_held : 1'b0;

  // RANDOM NUMBERS
  // Each draw is a hash of its seed, stream and index, so a chip's deltas do not depend on how
  // many races were run, and neighbouring seeds give unrelated chips.
  function automatic longint unsigned mix(input longint unsigned value);
    longint unsigned x;
    x = value + 64'h9e3779b97f4a7c15;
    x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
    x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
    return x ^ (x >> 31);
  endfunction

  function automatic real uniform(input integer seed, input integer stream, input integer index);
    longint unsigned x;
    x = mix(mix(mix(longint'(seed)) ^ longint'(stream)) ^ longint'(index));
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(input integer seed, input integer stream, input integer index);
    real u1, u2;
    u1 = uniform(seed, stream, 2 * index);
    u2 = uniform(seed, stream, 2 * index + 1);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  localparam int STREAM_CHIP = 1, STREAM_JITTER = 2, STREAM_COIN = 3;

  // TYPICAL VALUES
  // Stage delay: the chain bench's 75 to 78 ps at tt (nominal, extracted core). Sigma: its 6.4 ps
  // skew sigma at tt spread over the 32 stage outputs of a race. Tau, step and shadow delay: tau
  // and injector benches in the CI run of afd3689. Offset: core_offset
  // at tt on commit 73b917b. Output delay: the race bench's 14.75 ns from clk rise at 55% duty
  // in the CI run, less the path delay. Wake delay: the gated rail at 95% at slow in the wake
  // bench of that run. Skew at full level, main window and jitter are estimates.
  task automatic typical_values();
    foreach (nominal[kind, setting, side]) nominal[kind][setting][side] = 76.5;
    foreach (sigma[transition, setting, side]) sigma[transition][setting][side] = 1.06;
    foreach (pull[transition, setting]) pull[transition][setting] = 0.0;
    offset = 0.024;
    tau = 22.5;
    step = 2.3;
    jitter = 0.3;
    skew_full = 15.0;
    main_window = 100.0;
    shadow_delay = 470.0;
    output_delay = 2300.0;
    wake_delay = 6870.0;
  endtask

  // PARAMETER FILE
  function automatic int config_index(input logic [8*16-1:0] word);
    if (word == "straight") return STRAIGHT;
    if (word == "crossed") return CROSSED;
    return -1;
  endfunction

  function automatic int side_index(input logic [8*16-1:0] word);
    if (word == "top") return TOP;
    if (word == "bottom") return BOTTOM;
    return -1;
  endfunction

  function automatic int kind_index(input logic [8*16-1:0] word);
    if (word == "launch") return LAUNCH;
    if (word == "fall") return INNER_FALL;
    if (word == "rise") return INNER_RISE;
    if (word == "end") return PATH_END;
    return -1;
  endfunction

  function automatic int edge_index(input logic [8*16-1:0] word);
    if (word == "fall") return FALL;
    if (word == "rise") return RISE;
    return -1;
  endfunction

  task automatic read_parameters(input string path);
    integer file, count, line, position, first, second, third;
    logic [8*24-1:0] name;
    logic [8*16-1:0] word_a, word_b, word_c;
    real value;
    bit  seen_nominal [0:3][0:1][0:1];
    bit  seen_sigma [0:1][0:1][0:1];
    bit  seen_delay [0:STAGES-1][0:1][0:1];
    bit  seen_pull [0:1][0:1];
    bit  seen_scalar [0:8];
    integer delay_lines;

    foreach (seen_nominal[i, j, k]) seen_nominal[i][j][k] = 0;
    foreach (seen_sigma[i, j, k]) seen_sigma[i][j][k] = 0;
    foreach (seen_delay[i, j, k]) seen_delay[i][j][k] = 0;
    foreach (seen_pull[i, j]) seen_pull[i][j] = 0;
    foreach (seen_scalar[i]) seen_scalar[i] = 0;
    delay_lines = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kazrace_model: can't open parameter file %0s", path);

    line = 0;
    forever begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      line = line + 1;

      if (name == "nominal" || name == "sigma") begin
        count = $fscanf(file, "%s %s %s %f", word_a, word_b, word_c, value);
        first = (name == "nominal") ? kind_index(word_a) : edge_index(word_a);
        second = config_index(word_b);
        third = side_index(word_c);
        if (count != 4 || first < 0 || second < 0 || third < 0)
          $fatal(1, "kazrace_model: %0s, entry %0d: unreadable %0s line", path, line, name);
        if (name == "nominal") begin
          nominal[first][second][third] = value;
          seen_nominal[first][second][third] = 1;
        end else begin
          sigma[first][second][third] = value;
          seen_sigma[first][second][third] = 1;
        end
      end else if (name == "pull") begin
        count = $fscanf(file, "%s %s %f", word_a, word_b, value);
        first = edge_index(word_a);
        second = config_index(word_b);
        if (count != 3 || first < 0 || second < 0)
          $fatal(1, "kazrace_model: %0s, entry %0d: unreadable pull line", path, line);
        pull[first][second] = value;
        seen_pull[first][second] = 1;
      end else if (name == "delay") begin
        count = $fscanf(file, "%d %s %s %f", position, word_b, word_c, value);
        second = config_index(word_b);
        third = side_index(word_c);
        if (count != 4 || $isunknown(position) || position < 0 || position >= STAGES || second < 0 || third < 0)
          $fatal(1, "kazrace_model: %0s, entry %0d: unreadable delay line", path, line);
        delay[position][second][third] = value;
        if (!seen_delay[position][second][third]) delay_lines = delay_lines + 1;
        seen_delay[position][second][third] = 1;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1) $fatal(1, "kazrace_model: %0s, entry %0d: no number after a name", path, line);
        if (name == "offset_ps") begin offset = value; seen_scalar[0] = 1; end
        else if (name == "tau_ps") begin tau = value; seen_scalar[1] = 1; end
        else if (name == "step_ps") begin step = value; seen_scalar[2] = 1; end
        else if (name == "jitter_ps") begin jitter = value; seen_scalar[3] = 1; end
        else if (name == "skew_full_ps") begin skew_full = value; seen_scalar[4] = 1; end
        else if (name == "main_window_ps") begin main_window = value; seen_scalar[5] = 1; end
        else if (name == "shadow_delay_ps") begin shadow_delay = value; seen_scalar[6] = 1; end
        else if (name == "output_delay_ps") begin output_delay = value; seen_scalar[7] = 1; end
        else if (name == "wake_delay_ps") begin wake_delay = value; seen_scalar[8] = 1; end
        else $fatal(1, "kazrace_model: %0s, entry %0d: unknown parameter", path, line);
      end
    end
    if (!$feof(file)) $fatal(1, "kazrace_model: %0s: unreadable text after entry %0d", path, line);
    $fclose(file);

    // COMPLETENESS
    // Stage delays come either all from the file or all from the nominal delays and sigmas.
    foreach (seen_scalar[i])
      if (!seen_scalar[i]) $fatal(1, "kazrace_model: %0s: a scalar parameter is missing", path);
    foreach (seen_pull[i, j])
      if (!seen_pull[i][j]) $fatal(1, "kazrace_model: %0s: a pull is missing", path);
    if (delay_lines != 0 && delay_lines != STAGES * 4)
      $fatal(1, "kazrace_model: %0s: %0d of %0d stage delays given", path, delay_lines, STAGES * 4);
    delays_given = (delay_lines != 0);
    if (!delays_given) begin
      foreach (seen_nominal[i, j, k])
        if (!seen_nominal[i][j][k]) $fatal(1, "kazrace_model: %0s: a nominal delay is missing", path);
      foreach (seen_sigma[i, j, k])
        if (!seen_sigma[i][j][k]) $fatal(1, "kazrace_model: %0s: a sigma is missing", path);
    end
    if (tau <= 0.0 || step <= 0.0 || jitter < 0.0 || skew_full <= 0.0 || main_window <= 0.0 ||
        shadow_delay <= main_window || output_delay < 0.0 || wake_delay < 0.0)
      $fatal(1, "kazrace_model: %0s: a parameter is out of range", path);
  endtask

  // STAGE DELAYS
  // Every stage inverts and the launch edge rises, so even positions drive a falling output.
  function automatic int output_edge(input int position);
    return (position % 2 == 0) ? FALL : RISE;
  endfunction

  function automatic int position_kind(input int position);
    if (position == 0) return LAUNCH;
    if (position == STAGES - 1) return PATH_END;
    return (output_edge(position) == FALL) ? INNER_FALL : INNER_RISE;
  endfunction

  task automatic set_delays();
    int edge_now, kind;
    real z;
    if (delays_given) return;
    for (int position = 0; position < STAGES; position++) begin
      edge_now = output_edge(position);
      kind = position_kind(position);
      for (int setting = 0; setting < 2; setting++)
        for (int side = 0; side < 2; side++) begin
          z = (chip == 0) ? 0.0 : normal(chip, STREAM_CHIP, position * 4 + setting * 2 + side);
          delay[position][setting][side] = nominal[kind][setting][side] + sigma[edge_now][setting][side] * z;
        end
    end
  endtask

  // FORCED SKEW FOR DIRECTED TESTS
  task force_skew(input logic [15:0] challenge, input real skew_ps);
    for (int index = 0; index < forced_count; index++)
      if (forced_challenge[index] == challenge) begin
        forced_skew[index] = skew_ps;
        return;
      end
    if (forced_count == FORCED_MAX) $fatal(1, "kazrace_model: more than %0d forced challenges", FORCED_MAX);
    forced_challenge[forced_count] = challenge;
    forced_skew[forced_count] = skew_ps;
    forced_count = forced_count + 1;
  endtask

  task force_skew_at(input logic [15:0] challenge, input integer step_code, input real skew_ps);
    for (int index = 0; index < pinned_count; index++)
      if (pinned_challenge[index] == challenge && pinned_step[index] == step_code) begin
        pinned_skew[index] = skew_ps;
        return;
      end
    if (pinned_count == FORCED_MAX) $fatal(1, "kazrace_model: more than %0d pinned steps", FORCED_MAX);
    pinned_challenge[pinned_count] = challenge;
    pinned_step[pinned_count] = step_code;
    pinned_skew[pinned_count] = skew_ps;
    pinned_count = pinned_count + 1;
  endtask

  task clear_forced();
    forced_count = 0;
    pinned_count = 0;
  endtask

  function real step_ps();
    return step;
  endfunction

  function real offset_ps();
    return offset;
  endfunction

  // ONE RACE
  task automatic deliver(input integer epoch, input real wait_ps, input logic bit_response, input logic bit_flag);
    #(wait_ps);
    if (epoch == power_epoch && sleep === 1'b0) begin
      response_held = bit_response;
      flag_held = bit_flag;
      valid_held = 1'b1;
    end
  endtask

  task automatic race(input logic [15:0] challenge, input logic [4:0] code_top, input logic [4:0] code_bottom);
    real t_top, t_bottom, feed_top, feed_bottom, skew, margin, magnitude, resolution;
    int setting, transition;
    integer step_code;
    logic truth, main_bit, shadow_bit;
    bit forced;

    // An unknown input gives unknown outputs, so that a reset test can see it.
    if ((^{challenge, code_top, code_bottom}) === 1'bx) begin
      fork deliver(power_epoch, output_delay, 1'bx, 1'bx); join_none
      return;
    end

    // STAGE LOOP
    // Each output is pulled toward the other output's edge by a share of the stage's input skew,
    // through the challenge complement and the open switches that both muxes share.
    t_top = 0.0;
    t_bottom = 0.0;
    for (int position = 0; position < STAGES; position++) begin
      setting = challenge[position] ? CROSSED : STRAIGHT;
      transition = output_edge(position);
      feed_top = (setting == CROSSED) ? t_bottom : t_top;
      feed_bottom = (setting == CROSSED) ? t_top : t_bottom;
      t_top = feed_top + delay[position][setting][TOP] + pull[transition][setting] * (feed_bottom - feed_top);
      t_bottom = feed_bottom + delay[position][setting][BOTTOM] + pull[transition][setting] * (feed_top - feed_bottom);
    end

    // SKEW AT THE ARBITER
    step_code = int'(code_bottom) - int'(code_top);
    skew = t_bottom - t_top + step_code * step + jitter * normal(jitter_seed, STREAM_JITTER, race_index);
    forced = 0;
    for (int index = 0; index < forced_count; index++)
      if (forced_challenge[index] == challenge) begin
        skew = forced_skew[index] + step_code * step;
        t_bottom = t_top + forced_skew[index];
        forced = 1;
      end
    for (int index = 0; index < pinned_count; index++)
      if (pinned_challenge[index] == challenge && pinned_step[index] == step_code) begin
        skew = pinned_skew[index];
        if (!forced) t_bottom = t_top + pinned_skew[index] - step_code * step;
      end

    // ARBITER DECISION
    margin = skew - offset;
    magnitude = (margin < 0.0) ? -margin : margin;
    if (magnitude < LEAST_SKEW_PS) magnitude = LEAST_SKEW_PS;
    resolution = (magnitude >= skew_full) ? 0.0 : tau * $ln(skew_full / magnitude);
    truth = (margin > 0.0);
    main_bit = (resolution > main_window) ? (uniform(jitter_seed, STREAM_COIN, 2 * race_index) < 0.5) : truth;
    shadow_bit = (resolution > shadow_delay) ? (uniform(jitter_seed, STREAM_COIN, 2 * race_index + 1) < 0.5) : truth;

    if (trace_file != 0)
      $fdisplay(trace_file, "race %0d %04h %0d %.4f %.4f %.4f %0d %0d", race_index, challenge, step_code,
                t_top, t_bottom, skew, shadow_bit, main_bit ^ shadow_bit);

    fork
      deliver(power_epoch, ((t_top > t_bottom) ? t_top : t_bottom) + resolution + output_delay,
              shadow_bit, main_bit ^ shadow_bit);
    join_none
    race_index = race_index + 1;
  endtask

  // POWER AND READY
  task automatic wake(input integer epoch);
    wait (parameters_read);
    #(wake_delay);
    if (epoch == power_epoch && sleep === 1'b0) rail_up = 1'b1;
  endtask

  always @(sleep) begin
    power_epoch = power_epoch + 1;
    rail_up = 1'b0;
    ready = 1'b0;
    response_held = 1'b0;
    flag_held = 1'b0;
    valid_held = 1'b0;
    if (sleep === 1'b0) fork wake(power_epoch); join_none
  end

  always @(posedge clk)
    if (rail_up && sleep === 1'b0) ready <= 1'b1;

  always @(negedge clk)
    if (ready && sleep === 1'b0) race(c, inj_top, inj_bottom);

  // START-UP
  initial begin
    string path, trace_path;
    forced_count = 0;
    pinned_count = 0;
    rail_up = 1'b0;
    ready = 1'b0;
    response_held = 1'b0;
    flag_held = 1'b0;
    valid_held = 1'b0;
    delays_given = 0;

    typical_values();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if (!$value$plusargs("chip=%d", chip)) chip = 0;
    if (!$value$plusargs("jitter_seed=%d", jitter_seed)) jitter_seed = 1;
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "kazrace_model: can't write trace file %0s", trace_path);
    end
    set_delays();
    parameters_read = 1;

    // A macro that is never put to sleep wakes from time 0.
    if (sleep === 1'b0) begin
      power_epoch = power_epoch + 1;
      fork wake(power_epoch); join_none
    end
  end

endmodule
