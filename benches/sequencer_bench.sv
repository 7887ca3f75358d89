// Self-checking testbench of the test-mode sequencer driving the macro model.
`timescale 1ps/1fs

module sequencer_bench;

  localparam realtime HALF_PERIOD = 10000.0;
  localparam realtime HOST_DELAY = 100.0;  // host inputs change this long after a clk rise
  localparam integer  STEPS = 63;
  localparam integer  FIRST_STEP = -31;
  localparam integer  NO_FLIP = -32;
  localparam integer  UNKNOWN = 99;        // expected code of a random case, taken from the pins alone
  localparam integer  DONE_WINDOW = 3;     // rises after the last response is read
  localparam integer  WAKE_CYCLES = 20;
  localparam integer  MAX_CYCLES = 32768;
  localparam integer  MAX_CASES = 1024;

  // HOST, SEQUENCER AND MACRO
  logic              clk = 1'b0;
  logic              sleep = 1'b1;
  logic              reset_n = 1'b1;
  logic              test_mode = 1'b0;
  logic [15:0]       challenge = '0;
  logic              start = 1'b0;
  logic [15:0]       c;
  logic [4:0]        inj_top;
  logic [4:0]        inj_bottom;
  logic              ready;
  logic              done;
  logic signed [5:0] margin;
  logic              noisy;
  logic              response;
  logic              flag;
  logic              valid;

  kazrace_seq sequencer (
    .clk, .reset_n, .test_mode, .challenge, .start, .response,
    .c, .inj_top, .inj_bottom, .ready, .done, .margin, .noisy
  );

  kazrace_model macro (
    .clk, .sleep, .c, .inj_top, .inj_bottom, .response, .flag, .valid
  );

  always #(HALF_PERIOD) clk = ~clk;

  // FAILURES
  integer failures = 0;
  integer sweeps = 0;

  task automatic fail(input string text);
    failures += 1;
    $display("failure at %0.1f ns: %s", $realtime / 1000.0, text);
  endtask

  // CASES
  // A case is a challenge with the margin code and noisy mark it must give, or UNKNOWN for random cases.
  integer      case_count = 0;
  logic [15:0] case_challenge [0:MAX_CASES-1];
  integer      case_margin [0:MAX_CASES-1];
  logic        case_noisy [0:MAX_CASES-1];
  string       case_name [0:MAX_CASES-1];

  function automatic integer add_case(input logic [15:0] value, input integer expected_margin,
                                      input logic expected_noisy, input string name);
    if (case_count == MAX_CASES)
      $fatal(1, "more than %0d cases", MAX_CASES);
    case_challenge[case_count] = value;
    case_margin[case_count] = expected_margin;
    case_noisy[case_count] = expected_noisy;
    case_name[case_count] = name;
    case_count += 1;
    return case_count - 1;
  endfunction

  // Response 1 from step k up: the flip sits half a step below k.
  task automatic force_flip(input logic [15:0] value, input integer k);
    macro.force_skew(value, macro.offset_ps() - (k - 0.5) * macro.step_ps());
  endtask

  // One step forced well clear of the arbiter offset, to either side.
  task automatic force_level(input logic [15:0] value, input integer step, input logic level);
    macro.force_skew_at(value, step, macro.offset_ps() + (level ? 10.0 : -10.0) * macro.step_ps());
  endtask

  // RACE RECORD
  // Race r is launched on the clk fall after rise r and its response is read at rise r + 1,
  // counting rises from 0. The count is raised at the end of each rise.
  integer      rise = 0;
  logic [15:0] race_challenge [0:MAX_CYCLES-1];
  integer      race_step [0:MAX_CYCLES-1];
  logic        race_response [0:MAX_CYCLES-1];
  logic        race_valid [0:MAX_CYCLES-1];
  logic [15:0] launch_c;
  logic [4:0]  launch_top;
  logic [4:0]  launch_bottom;

  always @(negedge clk) begin
    if (rise >= MAX_CYCLES)
      $fatal(1, "more than %0d cycles", MAX_CYCLES);
    launch_c = c;
    launch_top = inj_top;
    launch_bottom = inj_bottom;
    race_challenge[rise - 1] = c;
    race_step[rise - 1] = $signed({1'b0, inj_bottom}) - $signed({1'b0, inj_top});
    if (inj_top != 0 && inj_bottom != 0)
      fail($sformatf("race %0d launched with both codes set (top %0d, bottom %0d)", rise - 1, inj_top, inj_bottom));
  end

  // PENDING SWEEPS
  integer pending_head = 0;
  integer pending_tail = 0;
  integer pending_first [0:MAX_CASES-1];
  integer pending_case [0:MAX_CASES-1];
  integer presented = -1;                  // case whose challenge the host presents
  integer accepts = 0;
  integer last_accept = -1;

  // A directed case is held to its forced code, and every case to the code that the responses at
  // the macro pins give.
  task automatic check_sweep(input integer first, input integer index);
    logic [15:0] value;
    integer      pin_margin;
    integer      changes;
    logic        pin_noisy;
    logic        pins_read;
    string       name;

    value = case_challenge[index];
    name = case_name[index];
    if (case_margin[index] != UNKNOWN && (margin !== 6'(case_margin[index]) || noisy !== case_noisy[index]))
      fail($sformatf("%s: margin %0d noisy %b, expected %0d noisy %b",
                     name, margin, noisy, case_margin[index], case_noisy[index]));

    pins_read = 1'b1;
    for (integer i = 0; i < STEPS && pins_read; i++)
      if (race_challenge[first + i] !== value || race_step[first + i] != FIRST_STEP + i) begin
        fail($sformatf("%s: race %0d of the sweep had challenge %h at step %0d, expected %h at step %0d",
                       name, i, race_challenge[first + i], race_step[first + i], value, FIRST_STEP + i));
        pins_read = 1'b0;
      end else if (race_valid[first + i] !== 1'b1 ||
                   (race_response[first + i] !== 1'b0 && race_response[first + i] !== 1'b1)) begin
        fail($sformatf("%s: no valid response at step %0d (valid %b, response %b)",
                       name, FIRST_STEP + i, race_valid[first + i], race_response[first + i]));
        pins_read = 1'b0;
      end

    if (pins_read) begin
      pin_margin = NO_FLIP;
      changes = 0;
      for (integer i = 1; i < STEPS; i++)
        if (race_response[first + i] != race_response[first + i - 1]) begin
          changes += 1;
          if (pin_margin == NO_FLIP)
            pin_margin = FIRST_STEP + i;
        end
      pin_noisy = changes > 1;
      if (case_margin[index] == UNKNOWN) begin
        if (margin !== 6'(pin_margin) || noisy !== pin_noisy)
          fail($sformatf("%s: margin %0d noisy %b, the responses at the pins give %0d noisy %b",
                         name, margin, noisy, pin_margin, pin_noisy));
      end else if (pin_margin != case_margin[index] || pin_noisy != case_noisy[index])
        fail($sformatf("%s: the responses at the pins give %0d noisy %b, the forced skews %0d noisy %b",
                       name, pin_margin, pin_noisy, case_margin[index], case_noisy[index]));
    end

    $display("sweep %0d, %s: challenge %h, margin %0d, noisy %b", sweeps, name, value, margin, noisy);
    sweeps += 1;
  endtask

  // MONITOR AT EACH CLK RISE
  // Every value read here is the one held before the rise.
  always @(posedge clk) begin
    if (rise >= 1) begin
      if (c !== launch_c || inj_top !== launch_top || inj_bottom !== launch_bottom)
        fail($sformatf("challenge or codes changed during race %0d", rise - 1));
      race_response[rise - 1] = response;
      race_valid[rise - 1] = valid;
    end

    if (start === 1'b1 && ready === 1'b1) begin
      if (presented < 0 || challenge !== case_challenge[presented])
        fail("the sequencer took a challenge that the host did not present");
      else begin
        pending_first[pending_tail % MAX_CASES] = rise;
        pending_case[pending_tail % MAX_CASES] = presented;
        pending_tail += 1;
      end
      accepts += 1;
      last_accept = rise;
    end

    if (done === 1'b1) begin
      if (pending_head == pending_tail)
        fail("strobe with no sweep in progress");
      else begin
        // the last race of the sweep is read at its first race + STEPS
        if (rise <= pending_first[pending_head % MAX_CASES] + STEPS)
          fail($sformatf("%s: strobe before the last response of its sweep",
                         case_name[pending_case[pending_head % MAX_CASES]]));
        else
          check_sweep(pending_first[pending_head % MAX_CASES], pending_case[pending_head % MAX_CASES]);
        pending_head += 1;
      end
    end else if (done !== 1'b0)
      fail($sformatf("strobe unknown (%b)", done));

    if (pending_head != pending_tail &&
        rise > pending_first[pending_head % MAX_CASES] + STEPS + DONE_WINDOW) begin
      fail($sformatf("%s: no strobe within %0d cycles of the last response",
                     case_name[pending_case[pending_head % MAX_CASES]], DONE_WINDOW));
      pending_head += 1;
    end

    rise += 1;
  end

  // HOST STEPS
  task automatic next_rise();
    @(posedge clk);
    #(HOST_DELAY);
  endtask

  // Present the cases first to last, each as soon as the previous one is taken.
  task automatic run_cases(input integer first, input integer last);
    integer seen;
    integer gap;
    for (integer index = first; index <= last; index++) begin
      presented = index;
      challenge = case_challenge[index];
      start = 1'b1;
      seen = accepts;
      gap = 0;
      while (accepts == seen && gap <= 2 * STEPS) begin
        next_rise();
        gap += 1;
      end
      if (accepts == seen)
        fail($sformatf("%s: challenge not taken within %0d cycles", case_name[index], 2 * STEPS));
      else if (index > first && gap != STEPS)
        fail($sformatf("%s: taken %0d cycles after the previous challenge, expected %0d",
                       case_name[index], gap, STEPS));
    end
    start = 1'b0;
    presented = -1;
    wait_sweeps();
  endtask

  task automatic wait_sweeps();
    for (integer count = 0; count <= STEPS + DONE_WINDOW + 2 && pending_head != pending_tail; count++)
      next_rise();
    if (pending_head != pending_tail)
      fail("sweeps still pending");
  endtask

  // Normal mode: the host challenge reaches the macro in the same cycle, codes at 0.
  task automatic check_normal_mode(input integer cycles, inout integer seed);
    for (integer count = 0; count < cycles; count++) begin
      next_rise();
      challenge = $random(seed);
      #(HOST_DELAY);
      if (c !== challenge || inj_top !== 5'd0 || inj_bottom !== 5'd0 || ready !== 1'b0)
        fail($sformatf("normal mode: c %h for challenge %h, codes %0d and %0d, ready %b",
                       c, challenge, inj_top, inj_bottom, ready));
      @(negedge clk);
      if (c !== challenge || valid !== 1'b1)
        fail($sformatf("normal mode: c %h for challenge %h at the race, valid %b", c, challenge, valid));
    end
  endtask

  task automatic enter_test_mode();
    next_rise();
    test_mode = 1'b1;
    next_rise();
    if (ready !== 1'b1 || inj_top !== 5'd0 || inj_bottom !== 5'd0)
      fail($sformatf("test mode entered: ready %b, codes %0d and %0d", ready, inj_top, inj_bottom));
  endtask

  task automatic leave_test_mode();
    next_rise();
    test_mode = 1'b0;
    next_rise();
    if (ready !== 1'b0 || inj_top !== 5'd0 || inj_bottom !== 5'd0 || c !== challenge)
      fail($sformatf("test mode left: ready %b, codes %0d and %0d, c %h for challenge %h",
                     ready, inj_top, inj_bottom, c, challenge));
  endtask

  // RUN
  integer random_cases = 24;
  integer challenge_seed = 1;
  integer first;
  integer index;
  integer wake;

  initial begin
    void'($value$plusargs("random=%d", random_cases));
    void'($value$plusargs("challenge_seed=%d", challenge_seed));

    // reset and wake
    #(HOST_DELAY) reset_n = 1'b0;
    repeat (3) next_rise();
    reset_n = 1'b1;
    sleep = 1'b0;
    wake = 0;
    while (valid !== 1'b1 && wake < WAKE_CYCLES) begin
      next_rise();
      wake += 1;
    end
    if (valid !== 1'b1)
      fail($sformatf("valid not high within %0d cycles of wake", WAKE_CYCLES));
    check_normal_mode(16, challenge_seed);

    // directed cases, back to back
    first = case_count;
    index = add_case(16'h0001, NO_FLIP, 1'b0, "flip at -31");
    force_flip(case_challenge[index], -31);
    index = add_case(16'h8002, -30, 1'b0, "flip at -30");
    force_flip(case_challenge[index], -30);
    index = add_case(16'h4004, 0, 1'b0, "flip at 0");
    force_flip(case_challenge[index], 0);
    index = add_case(16'h2008, 1, 1'b0, "flip at +1");
    force_flip(case_challenge[index], 1);
    index = add_case(16'h1010, 31, 1'b0, "flip at +31");
    force_flip(case_challenge[index], 31);
    index = add_case(16'h0820, NO_FLIP, 1'b0, "flip above the range");
    force_flip(case_challenge[index], 40);
    index = add_case(16'h0440, NO_FLIP, 1'b0, "flip below the range");
    force_flip(case_challenge[index], -40);
    index = add_case(16'h0280, -5, 1'b1, "two flips");
    force_flip(case_challenge[index], 40);
    force_level(case_challenge[index], -5, 1'b1);
    index = add_case(16'h0100, 0, 1'b1, "three flips");
    force_flip(case_challenge[index], 0);
    force_level(case_challenge[index], 10, 1'b0);
    index = add_case(16'hf00f, -30, 1'b0, "odd response at -31 alone");
    force_flip(case_challenge[index], -40);
    force_level(case_challenge[index], -31, 1'b0);
    index = add_case(16'h0ff0, 31, 1'b0, "odd response at +31 alone");
    force_flip(case_challenge[index], -40);
    force_level(case_challenge[index], 31, 1'b0);
    index = add_case(16'h3cc3, -30, 1'b1, "two flips at both ends");
    force_flip(case_challenge[index], 40);
    force_level(case_challenge[index], -31, 1'b1);
    force_level(case_challenge[index], 31, 1'b1);
    enter_test_mode();
    run_cases(first, case_count - 1);

    // a lone sweep, after which the codes return to 0
    index = add_case(16'h5a5a, 3, 1'b0, "lone sweep, flip at +3");
    force_flip(case_challenge[index], 3);
    run_cases(index, index);
    repeat (2) begin
      next_rise();
      if (ready !== 1'b1 || inj_top !== 5'd0 || inj_bottom !== 5'd0)
        fail($sformatf("idle after a sweep: ready %b, codes %0d and %0d", ready, inj_top, inj_bottom));
    end

    // test mode left in a sweep: codes to 0 at once and no strobe
    index = add_case(16'h6996, UNKNOWN, 1'b0, "sweep cut short");
    presented = index;
    challenge = case_challenge[index];
    start = 1'b1;
    next_rise();
    start = 1'b0;
    presented = -1;
    repeat (20) next_rise();
    leave_test_mode();
    // the cut sweep owes no strobe
    pending_head = pending_tail;
    repeat (STEPS + DONE_WINDOW) begin
      next_rise();
      if (done !== 1'b0 || inj_top !== 5'd0 || inj_bottom !== 5'd0)
        fail($sformatf("after test mode was left: done %b, codes %0d and %0d", done, inj_top, inj_bottom));
    end
    check_normal_mode(8, challenge_seed);

    // back in test mode
    index = add_case(16'h9669, 1, 1'b0, "flip at +1 after a cut sweep");
    force_flip(case_challenge[index], 1);
    enter_test_mode();
    run_cases(index, index);
    macro.clear_forced();

    // random challenges on the model chip, judged from the pins alone
    first = case_count;
    for (integer count = 0; count < random_cases; count++)
      index = add_case($random(challenge_seed), UNKNOWN, 1'b0, $sformatf("random case %0d", count));
    run_cases(first, case_count - 1);

    leave_test_mode();
    check_normal_mode(8, challenge_seed);

    $display("sweeps = %0d", sweeps);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
