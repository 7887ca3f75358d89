// Test-mode sequencer that sweeps the skew injector over every signed step and reports the flip as a margin code.
module kazrace_seq (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              test_mode,
  input  logic [15:0]       challenge,
  input  logic              start,
  input  logic              response,     // macro response pin
  output logic [15:0]       c,
  output logic [4:0]        inj_top,
  output logic [4:0]        inj_bottom,
  output logic              ready,
  output logic              done,
  output logic signed [5:0] margin,       // first step from -30 to +31 whose response differs from -31's, -32 when none does
  output logic              noisy         // the response changed more than once in the sweep
);

  localparam logic signed [5:0] FIRST_STEP = -6'sd31;
  localparam logic signed [5:0] LAST_STEP  = 6'sd31;
  localparam logic signed [5:0] NO_FLIP    = -6'sd32;

  // MODE AND SWEEP
  logic              mode;
  logic              sweeping;
  logic signed [5:0] step;
  logic [15:0]       held;

  logic              accept;
  logic              sweeping_next;
  logic signed [5:0] step_next;

  // The next challenge is taken during the last step, so sweeps follow each other without a gap.
  assign ready  = mode && (!sweeping || step == LAST_STEP);
  assign accept = start && ready;

  always_comb begin
    sweeping_next = sweeping && step != LAST_STEP;
    step_next     = step + 6'sd1;
    if (accept) begin
      sweeping_next = 1'b1;
      step_next     = FIRST_STEP;
    end
    if (!test_mode)
      sweeping_next = 1'b0;
    if (!sweeping_next)
      step_next = '0;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode       <= 1'b0;
      sweeping   <= 1'b0;
      step       <= '0;
      held       <= '0;
      inj_top    <= '0;
      inj_bottom <= '0;
    end else begin
      mode     <= test_mode;
      sweeping <= sweeping_next;
      step     <= step_next;
      if (accept)
        held <= challenge;
      inj_top    <= step_next < 0 ? 5'(-step_next) : 5'd0;
      inj_bottom <= step_next > 0 ? 5'(step_next) : 5'd0;
    end
  end

  // Normal mode passes the host challenge straight through, so no cycle of latency is added.
  assign c = mode ? held : challenge;

  // RESPONSE CAPTURE
  // The response pin goes straight into a register, because it settles as late as 18 ns after clk rises.
  logic              captured;
  logic signed [5:0] captured_step;
  logic              captured_response;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      captured          <= 1'b0;
      captured_step     <= '0;
      captured_response <= 1'b0;
    end else begin
      captured          <= sweeping;
      captured_step     <= step;
      captured_response <= response;
    end
  end

  // MARGIN
  logic              previous;
  logic              flipped;
  logic signed [5:0] flip_step;
  logic [1:0]        changes;     // saturates at 2
  logic              changed;

  assign changed = captured_response != previous;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      previous  <= 1'b0;
      flipped   <= 1'b0;
      flip_step <= '0;
      changes   <= '0;
      done      <= 1'b0;
      margin    <= '0;
      noisy     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (captured) begin
        previous <= captured_response;
        if (captured_step == FIRST_STEP) begin
          flipped <= 1'b0;
          changes <= '0;
        end else if (changed) begin
          if (!flipped)
            flip_step <= captured_step;
          flipped <= 1'b1;
          if (changes != 2'd2)
            changes <= changes + 2'd1;
        end
        if (captured_step == LAST_STEP) begin
          done   <= 1'b1;
          margin <= flipped ? flip_step : changed ? captured_step : NO_FLIP;
          noisy  <= changes == 2'd2 || (changes == 2'd1 && changed);
        end
      end
    end
  end

endmodule
