// Reset test of the test-mode sequencer that counts unknown output bits in both modes.
`timescale 1ps/1fs

module sequencer_reset;

  localparam realtime HALF_PERIOD = 10000.0;
  localparam realtime SETTLE = 1000.0;    // after a clk rise, before the outputs are read

  // SEQUENCER
  logic              clk = 1'b0;
  logic              reset_n;             // unknown at power-up until the host drives it
  logic              test_mode = 1'b0;
  logic [15:0]       challenge = 16'h5a3c;
  logic              start = 1'b0;
  logic              response = 1'b0;
  logic [15:0]       c;
  logic [4:0]        inj_top;
  logic [4:0]        inj_bottom;
  logic              ready;
  logic              done;
  logic signed [5:0] margin;
  logic              noisy;

  kazrace_seq sequencer (
    .clk, .reset_n, .test_mode, .challenge, .start, .response,
    .c, .inj_top, .inj_bottom, .ready, .done, .margin, .noisy
  );

  always #(HALF_PERIOD) clk = ~clk;

  // CHECKS
  integer cycles = 8;
  integer checks = 0;
  integer unknown_outputs = 0;

  task automatic check_outputs(input string phase, input integer cycle);
    integer count;
    count = $countbits({c, inj_top, inj_bottom, ready, done, margin, noisy}, 1'bx, 1'bz);
    checks += 1;
    if (count != 0) begin
      unknown_outputs += count;
      $display("unknown: %s, cycle %0d: c %b inj_top %b inj_bottom %b ready %b done %b margin %b noisy %b",
               phase, cycle, c, inj_top, inj_bottom, ready, done, margin, noisy);
    end
  endtask

  task automatic check_cycles(input string phase);
    for (integer cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #(SETTLE);
      check_outputs(phase, cycle);
      response = cycle[1];
    end
  endtask

  // PHASES
  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    #(SETTLE) reset_n = 1'b0;
    check_cycles("reset at power-up, normal mode");

    @(negedge clk) reset_n = 1'b1;
    check_cycles("normal mode");

    @(negedge clk) test_mode = 1'b1;
    check_cycles("test mode, idle");

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check_cycles("test mode, sweeping");

    // Reset is asserted between clock edges, as the host may do at any time.
    @(negedge clk) #(HALF_PERIOD / 2) reset_n = 1'b0;
    #(SETTLE) check_outputs("reset in a sweep", -1);
    check_cycles("reset in test mode");

    @(negedge clk) reset_n = 1'b1;
    check_cycles("test mode after reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
