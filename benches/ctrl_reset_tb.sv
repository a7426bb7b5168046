// caudsm self-test controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD_NS       = 62.5;
  localparam real PROBE_NS        = 20.0;
  localparam int  SETTLE_CYCLES   = 32;
  localparam int  COUNT_CYCLES    = 1024;
  localparam int  COUNT_BITS      = 11;
  localparam int  FRAME_START     = SETTLE_CYCLES + COUNT_CYCLES;
  localparam int  DONE_CYCLE      = FRAME_START + COUNT_BITS + 1;
  localparam int  RELEASE_CYCLES  = 4;
  localparam real DOUT_MIN_NS     = 1.9;
  localparam real DOUT_MAX_NS     = 4.4;
  localparam int  WATCHDOG_CYCLES = 10000;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic st_start = 1'bx;
  logic dout = 1'bx;
  logic st_short, st_sdo, st_busy, st_done;

  caudsm_selftest dut (
    .clk(clk), .rst_n(rst_n), .st_start(st_start), .dout(dout),
    .st_short(st_short), .st_sdo(st_sdo), .st_busy(st_busy), .st_done(st_done)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int checks = 0;
  int wrong_outputs = 0;
  bit holding = 1'b0;

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $fatal(1, "watchdog: the reset test ran %0d cycles without finishing", WATCHDOG_CYCLES);
  end

  // Count every output change while reset is held, including glitches between the probes.
  always @(st_short or st_sdo or st_busy or st_done) begin
    if (holding) begin
      wrong_outputs++;
      $display("FAIL held in reset: outputs moved at %.3f ns (st_short %b, st_sdo %b, st_busy %b, st_done %b)",
               $realtime, st_short, st_sdo, st_busy, st_done);
    end
  end

  task automatic expect_outputs(input string when, input logic short_expected, sdo_expected,
                                busy_expected, done_expected);
    int wrong;
    string detail;
    wrong = (st_short !== short_expected) + (st_sdo !== sdo_expected) + (st_busy !== busy_expected)
            + (st_done !== done_expected);
    checks++;
    wrong_outputs += wrong;
    detail = $sformatf("st_short %b/%b, st_sdo %b/%b, st_busy %b/%b, st_done %b/%b (seen/expected)",
                       st_short, short_expected, st_sdo, sdo_expected, st_busy, busy_expected,
                       st_done, done_expected);
    $display("%s %s: %s", wrong == 0 ? "PASS" : "FAIL", when, detail);
  endtask

  task automatic expect_idle(input string when);
    expect_outputs(when, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // Assert rst_n at a point inside a phase, away from both clock edges, and check the outputs
  // a nanosecond later, before any edge could have moved them.
  task automatic assert_reset(input string when, input bit in_phase1, input real delay_ns);
    if (in_phase1) @(posedge clk);
    else @(negedge clk);
    #(delay_ns);
    rst_n = 1'b0;
    #1.0;
    expect_idle({when, ", 1 ns after assertion"});
  endtask

  // hold reset for some cycles with the given inputs, probing both phases
  task automatic hold_reset(input string when, input int cycles, input logic start_level, dout_level);
    st_start = start_level;
    dout = dout_level;
    holding = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      #(PROBE_NS);
      expect_idle($sformatf("%s, phase 1 of cycle %0d", when, n));
      @(negedge clk);
      #(PROBE_NS);
      expect_idle($sformatf("%s, phase 2 of cycle %0d", when, n));
    end
    holding = 1'b0;
  endtask

  // probe both phases of the first cycles after a release
  task automatic expect_idle_after_release(input string when);
    for (int n = 0; n < RELEASE_CYCLES; n++) begin
      @(posedge clk);
      #(PROBE_NS);
      expect_idle($sformatf("%s, phase 1 of cycle %0d after release", when, n));
      @(negedge clk);
      #(PROBE_NS);
      expect_idle($sformatf("%s, phase 2 of cycle %0d after release", when, n));
    end
  endtask

  // release rst_n inside a phase, with st_start and dout low
  task automatic release_reset(input string when, input bit in_phase1, input real delay_ns);
    st_start = 1'b0;
    dout = 1'b0;
    if (in_phase1) @(posedge clk);
    else @(negedge clk);
    #(delay_ns);
    rst_n = 1'b1;
    expect_idle_after_release(when);
  endtask

  // Start a self-test and stop in phase 1 of the given cycle, counted from the start rise.
  task automatic start_and_wait(input int cycle);
    @(negedge clk);
    st_start = 1'b1;
    @(posedge clk);
    #(PROBE_NS);
    st_start = 1'b0;
    repeat (cycle) begin
      @(posedge clk);
      #(PROBE_NS);
    end
  endtask

  // Run the self-test started by start_and_wait(0) to its end, with every decision a one launched
  // after the rise as the comparator's, and read the frame from st_sdo at the falling edges.
  task automatic expect_full_count(input string when);
    logic [COUNT_BITS:0] frame;
    bit ok;
    for (int n = 1; n < DONE_CYCLE; n++) begin
      @(posedge clk);
      #(DOUT_MIN_NS);
      dout = 1'bx;
      #(DOUT_MAX_NS - DOUT_MIN_NS);
      dout = 1'b1;
      @(negedge clk);
      if (n >= FRAME_START) frame[COUNT_BITS - (n - FRAME_START)] = st_sdo;
    end
    checks++;
    ok = frame[COUNT_BITS] === 1'b1 && frame[COUNT_BITS-1:0] === 11'(COUNT_CYCLES);
    if (!ok) wrong_outputs++;
    $display("%s %s: start bit %b/1, count %0d/%0d (seen/expected)", ok ? "PASS" : "FAIL", when,
             frame[COUNT_BITS], frame[COUNT_BITS-1:0], COUNT_CYCLES);
  endtask

  initial begin
    // power-up: inputs and rst_n unknown until reset is asserted
    repeat (2) @(posedge clk);
    assert_reset("power-up reset in phase 1", 1'b1, 7.3);
    hold_reset("power-up reset, inputs unknown", 2, 1'bx, 1'bx);
    hold_reset("power-up reset, st_start and dout high", 2, 1'b1, 1'b1);
    release_reset("power-up reset", 1'b0, 11.9);

    // mid-run in the counting stretch, asserted while clk is high
    start_and_wait(100);
    expect_outputs("counting, before reset", 1'b1, 1'b0, 1'b1, 1'b0);
    assert_reset("reset while counting, in phase 1", 1'b1, 13.1);
    hold_reset("reset while counting", 2, 1'b1, 1'b1);
    release_reset("reset while counting", 1'b1, 5.7);

    // mid-run on the start bit, asserted while clk is low
    start_and_wait(FRAME_START);
    expect_outputs("start bit, before reset", 1'b1, 1'b1, 1'b1, 1'b0);
    assert_reset("reset on the start bit, in phase 2", 1'b0, 9.4);
    hold_reset("reset on the start bit", 2, 1'b0, 1'b0);
    release_reset("reset on the start bit", 1'b0, 23.2);

    // after the frame
    start_and_wait(DONE_CYCLE + 2);
    expect_outputs("done, before reset", 1'b0, 1'b0, 1'b0, 1'b1);
    assert_reset("reset when done, in phase 1", 1'b1, 3.3);
    hold_reset("reset when done", 1, 1'b0, 1'b0);
    release_reset("reset when done", 1'b1, 17.0);

    // a 2 ns pulse in the settling stretch, between clock edges
    start_and_wait(10);
    expect_outputs("settling, before reset", 1'b1, 1'b0, 1'b1, 1'b0);
    @(negedge clk);
    #(5.0);
    rst_n = 1'b0;
    #1.0;
    expect_idle("2 ns reset pulse while settling, 1 ns after assertion");
    #1.0;
    rst_n = 1'b1;
    #1.0;
    expect_idle("2 ns reset pulse while settling, 1 ns after release");
    expect_idle_after_release("2 ns reset pulse");

    // a start after reset is taken again
    start_and_wait(0);
    expect_outputs("start after reset, phase 1 of cycle 0", 1'b0, 1'b0, 1'b1, 1'b0);
    @(negedge clk);
    #(PROBE_NS);
    expect_outputs("start after reset, phase 2 of cycle 0", 1'b1, 1'b0, 1'b1, 1'b0);
    expect_full_count("frame after the resets");

    $display("reset test finished: %0d checks, %0d wrong outputs", checks, wrong_outputs);
    $finish(0);
  end

endmodule
