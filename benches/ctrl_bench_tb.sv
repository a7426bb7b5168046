// caudsm self-test controller bench

`timescale 1ns / 1ps

module ctrl_bench_tb;

  localparam real PERIOD_NS     = 62.5;
  localparam real PROBE_NS      = 20.0;
  localparam int  SETTLE_CYCLES = 32;
  localparam int  COUNT_CYCLES  = 1024;
  localparam int  COUNT_BITS    = 11;

  // dout is unknown from the earliest to the latest clock-to-dout after each rise, as the
  // controller's constraints give them
  localparam real DOUT_MIN_NS = 1.9;
  localparam real DOUT_MAX_NS = 4.4;

  // skew of the controller's clock or of dout against the modulator's clock, in the skew cases
  localparam real SKEW_NS = 10.0;

  // Cycles are numbered from the rise that takes st_start (cycle 0), and decision n is the one
  // launched at rise n. The counted decisions are 32 to 1055 and the frame starts in cycle 1056.
  localparam int FIRST_COUNTED   = SETTLE_CYCLES;
  localparam int LAST_COUNTED    = SETTLE_CYCLES + COUNT_CYCLES - 1;
  localparam int FRAME_START     = SETTLE_CYCLES + COUNT_CYCLES;
  localparam int DONE_CYCLE      = FRAME_START + COUNT_BITS + 1;
  localparam int RUN_CYCLES      = DONE_CYCLE + 4;
  localparam int WATCHDOG_CYCLES = 20000;

  // what the model's own count of ones in the window must be
  typedef enum {EXACTLY_512, NEAR_512, OFF_512} model_expectation_t;

  logic clk = 1'b0;
  logic controller_clk = 1'b0;
  real  clock_lag_ns = 0.0;
  real  dout_lag_ns = 0.0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic st_start = 1'b0;
  logic bench_dout = 1'b0;
  logic model_dout;
  logic use_model = 1'b0;
  logic dout;
  logic st_short, st_sdo, st_busy, st_done;
  real  vin = 0.0;

  caudsm_selftest dut (
    .clk(controller_clk), .rst_n(rst_n), .st_start(st_start), .dout(dout),
    .st_short(st_short), .st_sdo(st_sdo), .st_busy(st_busy), .st_done(st_done)
  );

  caudsm_model model (.clk(clk), .en(en), .st_short(st_short), .vin(vin), .dout(model_dout));

  assign dout = use_model ? model_dout : bench_dout;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // The controller's clock follows the modulator's after clock_lag_ns. Change the lag only in the
  // middle of a phase, when no edge is on its way.
  always @(clk) controller_clk <= #(clock_lag_ns) clk;

  // per-cycle record of one self-test
  bit   pattern     [0:RUN_CYCLES];
  bit   start_extra [0:RUN_CYCLES];
  logic taken       [0:RUN_CYCLES];
  logic short_high  [0:RUN_CYCLES];
  logic short_low   [0:RUN_CYCLES];
  logic busy_high   [0:RUN_CYCLES];
  logic busy_low    [0:RUN_CYCLES];
  logic done_high   [0:RUN_CYCLES];
  logic done_low    [0:RUN_CYCLES];
  logic sdo_high    [0:RUN_CYCLES];
  logic sdo_low     [0:RUN_CYCLES];

  int checks = 0;
  int failures = 0;
  int random_seed = 1;
  bit model_only = 1'b0;
  bit offset_given = 1'b0;
  real offset1 = 0.0;
  bit watching = 1'b0;
  bit done_before = 1'b0;
  int short_moves_high = 0;
  int sdo_moves_low = 0;

  // watch the edges of st_short and st_sdo against the controller's clock
  always @(st_short) if (watching && controller_clk !== 1'b0) short_moves_high++;
  always @(st_sdo) if (watching && controller_clk !== 1'b1) sdo_moves_low++;

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $fatal(1, "watchdog: the bench ran %0d cycles without finishing", WATCHDOG_CYCLES);
  end

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic logic expected_sdo(int cycle, int count);
    if (cycle == FRAME_START) return 1'b1;
    if (cycle > FRAME_START && cycle < DONE_CYCLE) return count[COUNT_BITS - 1 - (cycle - FRAME_START - 1)];
    return 1'b0;
  endfunction

  // Run one self-test from a start request and check every output against the bench's own
  // timeline. from_model selects the model's dout, else the pattern drives it. clock_lag delays
  // the controller's clock and dout_lag the pattern's decisions.
  task automatic run_selftest(input string name, input bit from_model,
                              input model_expectation_t model_expectation = EXACTLY_512,
                              input real clock_lag = 0.0, input real dout_lag = 0.0);
    logic before_busy, before_done, before_short, before_sdo;
    int   expected, own, shifted, first_high, last_high, high_halves, wrong, unstable;
    bit   ok;

    use_model = from_model;

    // request the start in phase 2 of the cycle before
    @(negedge clk);
    #(PROBE_NS);
    clock_lag_ns = clock_lag;
    dout_lag_ns  = dout_lag;
    before_busy  = st_busy;
    before_done  = st_done;
    before_short = st_short;
    before_sdo   = st_sdo;
    bench_dout   = 1'b0;
    st_start     = 1'b1;
    short_moves_high = 0;
    sdo_moves_low    = 0;
    watching         = 1'b1;

    for (int n = 0; n <= RUN_CYCLES; n++) begin
      @(posedge clk);

      // launch decision n
      #(dout_lag_ns + DOUT_MIN_NS);
      bench_dout = 1'bx;
      #(DOUT_MAX_NS - DOUT_MIN_NS);
      bench_dout = pattern[n];
      #(PROBE_NS - dout_lag_ns - DOUT_MAX_NS);

      st_start      = (n < RUN_CYCLES) ? start_extra[n + 1] : 1'b0;
      short_high[n] = st_short;
      busy_high[n]  = st_busy;
      done_high[n]  = st_done;
      sdo_high[n]   = st_sdo;
      @(negedge clk);
      taken[n] = dout;
      #(PROBE_NS);
      short_low[n] = st_short;
      busy_low[n]  = st_busy;
      done_low[n]  = st_done;
      sdo_low[n]   = st_sdo;
    end
    watching = 1'b0;
    clock_lag_ns = 0.0;
    dout_lag_ns = 0.0;

    // count the window on the bench's own timeline
    expected = 0;
    own = 0;
    for (int n = FIRST_COUNTED; n <= LAST_COUNTED; n++) begin
      expected += pattern[n];
      own += (taken[n] === 1'b1);
    end
    if (from_model) expected = own;

    // st_short: up at the fall of cycle 0, down at the fall of cycle 1056
    first_high = -1;
    last_high = -1;
    high_halves = 0;
    wrong = 0;
    for (int half = 0; half <= 2 * RUN_CYCLES + 1; half++) begin
      logic level;
      level = half[0] ? short_low[half / 2] : short_high[half / 2];
      if (level === 1'b1) begin
        if (first_high < 0) first_high = half;
        last_high = half;
        high_halves++;
      end else if (level !== 1'b0) wrong++;
    end
    ok = before_short === 1'b0 && wrong == 0 && first_high == 1 && last_high == 2 * FRAME_START
         && high_halves == 2 * FRAME_START;
    check(ok, {name, " st_short"}, $sformatf(
      "high for %0d cycles, half-cycles %0d to %0d (expected %0d cycles, 1 to %0d), %0d unknown samples",
      high_halves / 2, first_high, last_high, FRAME_START, 2 * FRAME_START, wrong));
    check(short_moves_high == 0, {name, " st_short phase"},
      $sformatf("%0d changes while clk was high", short_moves_high));

    // st_busy and st_done: busy for cycles 0 to 1067, done from 1068
    wrong = 0;
    for (int n = 0; n <= RUN_CYCLES; n++) begin
      if (busy_high[n] !== (n < DONE_CYCLE) || busy_low[n] !== (n < DONE_CYCLE)) wrong++;
    end
    check(before_busy === 1'b0 && wrong == 0, {name, " st_busy"}, $sformatf(
      "%b before the start, %0d of %0d cycles wrong (expected high in cycles 0 to %0d)",
      before_busy, wrong, RUN_CYCLES + 1, DONE_CYCLE - 1));
    wrong = 0;
    for (int n = 0; n <= RUN_CYCLES; n++) begin
      if (done_high[n] !== (n >= DONE_CYCLE) || done_low[n] !== (n >= DONE_CYCLE)) wrong++;
    end
    check(before_done === done_before && wrong == 0, {name, " st_done"}, $sformatf(
      "%b before the start, %0d of %0d cycles wrong (expected high from cycle %0d)",
      before_done, wrong, RUN_CYCLES + 1, DONE_CYCLE));

    // frame: read the count in phase 2 of each bit, then check every cycle against it
    shifted = 0;
    for (int n = FRAME_START + 1; n < DONE_CYCLE; n++) shifted = 2 * shifted + (sdo_low[n] === 1'b1);
    wrong = 0;
    unstable = 0;
    for (int n = 0; n <= RUN_CYCLES; n++) begin
      if (sdo_high[n] !== sdo_low[n]) unstable++;
      if (sdo_low[n] !== expected_sdo(n, shifted)) wrong++;
    end
    check(before_sdo === 1'b0 && wrong == 0 && unstable == 0 && sdo_moves_low == 0, {name, " frame"},
      $sformatf("start bit in cycle %0d, %0d cycles off the frame, %0d changing mid-cycle, %0d changes while clk was low",
                FRAME_START, wrong, unstable, sdo_moves_low));

    check(shifted == expected, {name, " count"}, $sformatf("shifted %0d, expected %0d", shifted, expected));
    if (from_model && model_expectation == EXACTLY_512)
      check(own == 512, {name, " dout ones"},
        $sformatf("the model's dout holds %0d ones in the window, expected 512", own));
    else if (from_model && model_expectation == NEAR_512)
      check(own >= 510 && own <= 514, {name, " dout ones"},
        $sformatf("the model's dout holds %0d ones in the window, expected 510 to 514", own));
    else if (from_model)
      check(own != 512, {name, " dout ones"},
        $sformatf("the model's dout holds %0d ones in the window, expected a count other than 512", own));
    else begin
      wrong = 0;
      for (int n = 0; n <= RUN_CYCLES; n++) if (taken[n] !== pattern[n]) wrong++;
      check(wrong == 0, {name, " drive"}, $sformatf("%0d falls saw a dout other than the pattern", wrong));
    end
    done_before = 1'b1;
  endtask

  task automatic clear_pattern();
    foreach (pattern[n]) begin
      pattern[n] = 1'b0;
      start_extra[n] = 1'b0;
    end
  endtask

  task automatic directed(input string name, input real clock_lag = 0.0, input real dout_lag = 0.0);
    $display("case %s", name);
    run_selftest(name, 1'b0, EXACTLY_512, clock_lag, dout_lag);
  endtask

  // ones at both ends of the window and none just outside it, random in between
  task automatic edge_pattern();
    clear_pattern();
    foreach (pattern[n]) pattern[n] = $random(random_seed);
    pattern[FIRST_COUNTED - 1] = 1'b0;
    pattern[FIRST_COUNTED] = 1'b1;
    pattern[LAST_COUNTED] = 1'b1;
    pattern[LAST_COUNTED + 1] = 1'b0;
  endtask

  // Restart the model from a fresh enable with vin at 0 V. From that state the shorted loop idles
  // in 1001, so every window reads 512.
  task automatic restart_model();
    vin = 0.0;
    @(negedge clk);
    en = 1'b0;
    repeat (2) @(negedge clk);
    en = 1'b1;
    repeat (40) @(negedge clk);
  endtask

  initial begin
    model_only = $test$plusargs("model_only");
    offset_given = $value$plusargs("offset1=%f", offset1);

    // reset with the clock running, released mid-cycle
    #10 en = 1'b1;
    #(3 * PERIOD_NS + 7.0) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #(PROBE_NS);
    check(st_short === 1'b0 && st_sdo === 1'b0 && st_busy === 1'b0 && st_done === 1'b0, "reset",
      $sformatf("st_short %b, st_sdo %b, st_busy %b, st_done %b after release", st_short, st_sdo, st_busy, st_done));

    if (!model_only) begin
      clear_pattern();
      pattern[FIRST_COUNTED] = 1'b1;
      directed("first_counted");

      clear_pattern();
      pattern[LAST_COUNTED] = 1'b1;
      directed("last_counted");

      clear_pattern();
      pattern[FIRST_COUNTED - 1] = 1'b1;
      pattern[LAST_COUNTED + 1] = 1'b1;
      directed("just_outside");

      clear_pattern();
      foreach (pattern[n]) pattern[n] = (n < FIRST_COUNTED || n > LAST_COUNTED);
      directed("outside_only");

      clear_pattern();
      foreach (pattern[n]) pattern[n] = 1'b1;
      directed("all_ones");

      clear_pattern();
      directed("all_zeros");

      clear_pattern();
      foreach (pattern[n]) pattern[n] = $random(random_seed);
      directed("random");

      // Pulse st_start in the settling, counting and shifting stretches: the controller must
      // ignore a request while busy.
      clear_pattern();
      foreach (pattern[n]) pattern[n] = $random(random_seed);
      start_extra[1] = 1'b1;
      start_extra[SETTLE_CYCLES] = 1'b1;
      start_extra[SETTLE_CYCLES + 501] = 1'b1;
      start_extra[FRAME_START] = 1'b1;
      start_extra[FRAME_START + 5] = 1'b1;
      start_extra[DONE_CYCLE - 1] = 1'b1;
      directed("start_while_busy");

      // Skew the controller's clock late, so that each new decision arrives before its rise, then
      // dout late by as much. The falling-edge capture must count the same decisions in both.
      edge_pattern();
      directed("clock_late", SKEW_NS, 0.0);

      edge_pattern();
      directed("dout_late", 0.0, SKEW_NS);
    end

    // model from a fresh enable: 512 ones, or another count with an offset
    clear_pattern();
    restart_model();
    if (offset_given) begin
      $display("case model, offset1 %.3f V", offset1);
      run_selftest("model", 1'b1, OFF_512);
    end else begin
      $display("case model, ideal");
      run_selftest("model", 1'b1, EXACTLY_512);
    end

    // Drive the model with 0.45 V for a while, so the short must hold it near 512 against the
    // input's 768. After such a stretch the shorted loop can idle in a pattern other than 1001
    // (010101010011, for one), in which a window reads 511 to 513.
    if (!model_only) begin
      vin = 0.45;
      repeat (200) @(negedge clk);
      $display("case model_shorted, vin %.2f V", vin);
      run_selftest("model_shorted", 1'b1, NEAR_512);
    end

    $display("bench finished: %0d checks, %0d failed", checks, failures);
    $finish(0);
  end

endmodule
