// ---------------------------------------------------------------------------
// reset_test.sv   unknown outputs of sar_trim around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module reset_test;

  localparam real PERIOD = 244140.625;

  localparam int SEARCH_CYCLES = 140;
  localparam int TRIAL_CYCLES  = 28;

  // rst_n starts unknown, as at power-up, so that asserting it is an edge
  logic       clk   = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       out   = 1'b0;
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
  // Unknown bit count
  // ---------------------------------------------------------------------------

  int unknowns = 0;
  int points   = 0;

  task automatic look(input string when);
    logic [6:0] outputs;
    int         seen;
    outputs = {t, apply, done};
    seen    = 0;
    for (int index = 0; index < 7; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        seen++;
    if (seen > 0)
      $display("unknown at %0.3f ms, %s: t %b apply %b done %b",
               $realtime / 1e6, when, t, apply, done);
    unknowns += seen;
    points++;
  endtask

  // ---------------------------------------------------------------------------
  // Reset, idle, search and hold
  // ---------------------------------------------------------------------------

  task automatic assert_reset;
    #(PERIOD / 4) rst_n = 1'b0;
    #1 look("just after reset asserted");
    @(posedge clk) #1 look("after an edge in reset");
    repeat (3) @(negedge clk);
    look("reset held over three edges");
  endtask

  task automatic release_reset;
    #(PERIOD / 8) rst_n = 1'b1;
    #1 look("just after reset released");
    for (int cycle = 1; cycle <= 20; cycle++) begin
      @(negedge clk);
      look($sformatf("idle cycle %0d after reset", cycle));
    end
  endtask

  // Out is high in every other trial, so that t takes both values per bit
  task automatic run_search(input int last);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 1; cycle <= last; cycle++) begin
      out = apply && (cycle / TRIAL_CYCLES) % 2 == 0;
      @(negedge clk);
      look($sformatf("search cycle %0d", cycle));
    end
  endtask

  initial begin
    #(PERIOD);
    assert_reset();
    release_reset();

    run_search(SEARCH_CYCLES + 50);

    // Reset during a search and during done
    assert_reset();
    release_reset();
    run_search(70);
    assert_reset();
    release_reset();
    run_search(SEARCH_CYCLES + 10);
    assert_reset();
    release_reset();

    $display("reset test: %0d points of 7 outputs", points);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
