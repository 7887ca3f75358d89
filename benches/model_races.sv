// Races the model through a list of challenges and steps and records each response at the host's sample.
`timescale 1ps/1fs

module model_races;

  localparam int MOST_RACES = 4096;

  logic        clk = 1'b0;
  logic        sleep = 1'b1;
  logic [15:0] c = 16'h0000;
  logic [4:0]  inj_top = 5'd0;
  logic [4:0]  inj_bottom = 5'd0;
  logic        response, flag, valid;

  kazrace_model dut (
    .clk(clk), .sleep(sleep), .c(c), .inj_top(inj_top), .inj_bottom(inj_bottom),
    .response(response), .flag(flag), .valid(valid)
  );

  // 50 MHz, 50% duty
  always #10000 clk = ~clk;

  logic [15:0] challenges [0:MOST_RACES-1];
  integer      steps [0:MOST_RACES-1];
  integer      count;

  // HOST INPUTS
  // A positive step loads the bottom path end, a negative one the top.
  task automatic apply(input integer index);
    c = challenges[index];
    inj_top = (steps[index] < 0) ? 5'(-steps[index]) : 5'd0;
    inj_bottom = (steps[index] > 0) ? 5'(steps[index]) : 5'd0;
  endtask

  initial begin
    string       list_path, record_path;
    integer      list, record, scanned, step, waited;
    logic [15:0] challenge;

    // RACE LIST
    if (!$value$plusargs("races=%s", list_path)) $fatal(1, "model_races: no +races list");
    if (!$value$plusargs("responses=%s", record_path)) $fatal(1, "model_races: no +responses file");
    list = $fopen(list_path, "r");
    if (list == 0) $fatal(1, "model_races: can't open %0s", list_path);
    count = 0;
    forever begin
      scanned = $fscanf(list, "%h %d", challenge, step);
      if (scanned == -1 || (scanned == 0 && $feof(list))) break;
      if (scanned != 2 || (^challenge) === 1'bx || (^step) === 1'bx || step < -31 || step > 31)
        $fatal(1, "model_races: %0s, race %0d: unreadable line", list_path, count);
      if (count == MOST_RACES) $fatal(1, "model_races: more than %0d races", MOST_RACES);
      challenges[count] = challenge;
      steps[count] = step;
      count = count + 1;
    end
    $fclose(list);
    if (count == 0) $fatal(1, "model_races: %0s lists no race", list_path);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model_races: can't write %0s", record_path);

    // WAKE
    apply(0);
    #5000 sleep = 1'b0;
    waited = 0;
    do begin
      @(posedge clk);
      waited = waited + 1;
    end while (valid !== 1'b1 && waited < 100);
    if (valid !== 1'b1) $fatal(1, "model_races: valid did not rise within 100 cycles of wake");

    // ONE RACE A CYCLE
    // Each response is read at the clk rise after its launch, and the next challenge is set there.
    for (int index = 0; index < count; index++) begin
      if (index > 0) @(posedge clk);
      $fdisplay(record, "response %0d %04h %0d %b %b %b", index, challenges[index], steps[index],
                response, flag, valid);
      if (index + 1 < count) apply(index + 1);
    end
    $fdisplay(record, "done %0d", count);
    $fclose(record);
    $finish(0);
  end

endmodule
