// ---------------------------------------------------------------------------
// sar_trim_bench.sv   self-checking bench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module sar_trim_bench;

  localparam real PERIOD = 244140.625;

  // Channel figures in fA at tt, so that a threshold can sit exactly on the
  // tester current
  localparam int ITH_MID = 3370000;
  localparam int LSB     = 62500;
  localparam int TESTER  = 3500000;

  // Search timing in cycles
  localparam int RESET_CYCLES  = 4;
  localparam int TRIAL_CYCLES  = 28;
  localparam int TRIALS        = 5;
  localparam int SEARCH_CYCLES = TRIALS * TRIAL_CYCLES;
  localparam int HOLD_CYCLES   = 2000;

  // The synchroniser delays out by two edges, so the decision reads out as it
  // stood on the edge 22 cycles after apply rises. The latest case settles
  // 1 us before that edge.
  localparam real SETTLE_EARLY = 1000.0;
  localparam real SETTLE_MID   = 11 * PERIOD;
  localparam real SETTLE_LATE  = 22 * PERIOD - 1000.0;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       out;
  logic [4:0] t;
  logic       apply;
  logic       done;

  sar_trim dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .out   (out),
    .t     (t),
    .apply (apply),
    .done  (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Channel model
  // ---------------------------------------------------------------------------

  int   shift    = 0;
  real  settle   = SETTLE_EARLY;
  int   trial    = 0;
  int   settled  = -1;
  logic disturb  = 1'b0;
  logic follow   = 1'b0;
  int   seed     = 7;

  function automatic int ith_high(input logic [4:0] code, input int offset);
    return ITH_MID + (int'(code) - 16) * LSB + offset;
  endfunction

  // Each trial is tagged, so that a settling event left over from a trial cut
  // short by reset never reaches a later one.
  always @(posedge apply) begin
    trial = trial + 1;
    settled <= #(settle) trial;
  end

  // After trim, out follows the sensor and moves freely
  assign out = follow ? disturb
                      : (apply === 1'b1 && settled == trial && TESTER > ith_high(t, shift));

  // ---------------------------------------------------------------------------
  // Expected results
  // ---------------------------------------------------------------------------

  // A high out keeps the bit under test, and out is high only when the trial
  // code's Ith,high lies below 3.5 nA. The search must therefore land on the
  // largest code whose Ith,high lies below 3.5 nA, or on code 0 when there is
  // none. A code whose Ith,high equals 3.5 nA reads low.
  function automatic logic [4:0] expected_code(input int offset);
    logic [4:0] code;
    code = 5'd0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (ith_high(candidate[4:0], offset) < TESTER)
        code = candidate[4:0];
    return code;
  endfunction

  function automatic logic [4:0] trial_code(input logic [4:0] code, input int index);
    return (code & ~(5'b11111 >> index)) | (5'b10000 >> index);
  endfunction

  // Offset that puts 3.5 nA at a position in quarter codes
  function automatic int offset_at(input int quarter);
    return TESTER - ITH_MID + 16 * LSB - quarter * (LSB / 4);
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int         failures = 0;
  int         checks   = 0;
  int         searches = 0;
  string      where    = "power-up";
  logic [4:0] target;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0.3f ms, %s: %s", $realtime / 1e6, where, what);
    end
  endtask

  task automatic expect_idle(input string when);
    check(t === 5'd0 && apply === 1'b0 && done === 1'b0,
          $sformatf("%s, t %b apply %b done %b, expected all low", when, t, apply, done));
  endtask

  // Outputs after the edge that is a number of cycles past the one taking start
  task automatic expect_step(input int cycle);
    logic [4:0] code;
    logic       high;
    logic       finished;
    finished = cycle >= SEARCH_CYCLES;
    code     = finished ? target : trial_code(target, cycle / TRIAL_CYCLES);
    high     = !finished && (cycle % TRIAL_CYCLES) >= RESET_CYCLES;
    check(t === code, $sformatf("cycle %0d, t %b, expected %b", cycle, t, code));
    check(apply === high, $sformatf("cycle %0d, apply %b, expected %b", cycle, apply, high));
    check(done === finished, $sformatf("cycle %0d, done %b, expected %b", cycle, done, finished));
  endtask

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------

  // Reset is asserted and released between clock edges
  task automatic reset_pulse;
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 expect_idle("just after reset asserted");
    repeat (2) @(negedge clk);
    expect_idle("reset held over two edges");
    #(PERIOD / 8) rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      expect_idle("idle after reset");
    end
  endtask

  // Start, then follow the search edge by edge up to a cycle, pulsing start
  // again once when a cycle is given for it
  task automatic search(input int offset, input real delay, input int again, input int last);
    shift  = offset;
    settle = delay;
    target = expected_code(offset);
    searches++;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    expect_step(0);
    for (int cycle = 1; cycle <= last; cycle++) begin
      start = (cycle - 1 == again);
      @(negedge clk);
      expect_step(cycle);
    end
    start = 1'b0;
  endtask

  task automatic sweep_case(input int quarter, input real delay);
    reset_pulse();
    where = $sformatf("3.5 nA at code %0.2f, settling %0.1f us", quarter / 4.0, delay / 1e3);
    search(offset_at(quarter), delay, -1, SEARCH_CYCLES);
    check(t === target && done === 1'b1,
          $sformatf("landed on code %0d, expected %0d", t, target));
  endtask

  // Out moves at random after done, and start is pulsed once
  task automatic hold(input int again);
    follow = 1'b1;
    for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
      disturb = $random(seed);
      start   = (cycle == again);
      @(negedge clk);
      check(t === target && done === 1'b1 && apply === 1'b0,
            $sformatf("hold cycle %0d, t %b apply %b done %b", cycle, t, apply, done));
    end
    start  = 1'b0;
    follow = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  real delays   [3]  = '{SETTLE_EARLY, SETTLE_MID, SETTLE_LATE};
  int  stops    [10] = '{0, 2, 4, 17, 27, 28, 31, 60, 111, 139};
  int  restarts [4]  = '{1, 3, 50, 139};

  initial begin
    repeat (2) @(negedge clk);

    // Every position of 3.5 nA over the codes, in quarter codes
    foreach (delays[index])
      for (int quarter = -8; quarter <= 136; quarter++)
        sweep_case(quarter, delays[index]);

    // Far beyond both ends
    sweep_case(-160, SETTLE_LATE);
    sweep_case(280, SETTLE_LATE);

    // Reset in the middle of a search, then a clean search
    foreach (stops[index]) begin
      reset_pulse();
      where = $sformatf("reset at cycle %0d of a search", stops[index]);
      search(offset_at(50), SETTLE_MID, -1, stops[index]);
      reset_pulse();
      where = $sformatf("clean search after reset at cycle %0d", stops[index]);
      search(offset_at(81), SETTLE_LATE, -1, SEARCH_CYCLES);
    end

    // Start pulsed again during a search and after done
    foreach (restarts[index]) begin
      reset_pulse();
      where = $sformatf("start again at cycle %0d", restarts[index]);
      search(offset_at(101), SETTLE_LATE, restarts[index], SEARCH_CYCLES);
      where = $sformatf("held after done, start again at cycle %0d", restarts[index]);
      hold(100 + index);
    end

    $display("logic bench: %0d searches, %0d checks", searches, checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
