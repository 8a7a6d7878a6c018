// Self-checking testbench of sar_trim against a behavioural DAC and comparator.
`timescale 1ns / 1ps

module sar_trim_tb;

  parameter int CYCLE_BUDGET  = 32;  // clock edges from the start edge to done
  parameter int RANDOM_CYCLES = 4000;
  parameter int SEED          = 20240;

  localparam realtime PERIOD_NS = 100.0;  // 10 MHz

  // The window follows the RTL's own default, which the cosimulation uses too.
  int      settle_cycles;
  int      search_cycles;
  realtime window_ns;

  initial begin
    settle_cycles = dut.SETTLE_CYCLES;
    search_cycles = 5 * (settle_cycles + 2);
    window_ns     = settle_cycles * PERIOD_NS;
  end

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       model_cmp;
  logic       random_cmp = 1'b0;
  logic       use_random = 1'b0;
  wire        cmp = use_random ? random_cmp : model_cmp;

  int checks   = 0;
  int failures = 0;
  int seed     = SEED;

  always #(PERIOD_NS / 2) clk = ~clk;

  sar_trim dut (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .code(code), .done(done)
  );

  trim_model model (.code(code), .cmp(model_cmp));

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 40) $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic int reference_code(input int iref_na);
    int found = 0;
    for (int value = 0; value < 32; value++)
      if (model.idac_na(value) < iref_na) found = value;
    return found;
  endfunction

  // UNKNOWN OUTPUTS
  // From the first reset on, code and done are checked at every clock edge, in every test.
  bit reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  // The reduction is used because this Icarus now and then reads $isunknown of a concatenation as 1.
  always @(clk)
    if (reset_seen)
      check((^{code, done}) !== 1'bx, $sformatf("code = %b, done = %b: unknown output", code, done));

  // HELD RESULT
  // A done search keeps its code and done until a start edge or a reset.
  logic start_before = 1'b0;
  int   resets       = 0;

  always @(negedge rst_n) resets++;

  always @(posedge clk) start_before <= start;

  always @(posedge clk) begin
    int         resets_before;
    logic       done_held;
    logic [4:0] code_held;
    resets_before = resets;
    done_held     = done;
    code_held     = code;
    if (reset_seen && rst_n && done_held === 1'b1 && !(start === 1'b1 && start_before === 1'b0)) begin
      #1;
      if (resets == resets_before)
        check(done === 1'b1 && code === code_held,
              $sformatf("done result %0d moved to %0d (done = %b) without a start", code_held, code, done));
    end
  end

  // STIMULUS
  // Inputs change at falling edges, half a period from the sampling edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(posedge clk) -> model.rearm;
    @(negedge clk) start = 1'b0;
  endtask

  // Counts the edges after the start edge up to the one that raised done, -1 if none did.
  task automatic wait_done(output int taken);
    taken = 0;
    do begin
      @(posedge clk);
      #1;
      taken++;
    end while (done !== 1'b1 && taken < CYCLE_BUDGET + 20);
    if (done !== 1'b1) taken = -1;
  endtask

  task automatic search(input int iref_na, input string what);
    int expected;
    int taken;
    expected = reference_code(iref_na);
    @(negedge clk) model.iref_na = iref_na;
    @(negedge clk) start = 1'b1;
    @(posedge clk) -> model.rearm;
    #1 check(done === 1'b0, $sformatf("%s: done still high after the start edge", what));
    @(negedge clk) start = 1'b0;
    wait_done(taken);
    check(taken == search_cycles, $sformatf("%s: done after %0d edges, expected %0d", what, taken, search_cycles));
    check(taken > 0 && taken <= CYCLE_BUDGET, $sformatf("%s: done after %0d edges, budget %0d", what, taken, CYCLE_BUDGET));
    check(code === 5'(expected), $sformatf("%s: Iref %0d nA gave code %0d, expected %0d", what, iref_na, code, expected));
  endtask

  task automatic reset_pulse(input realtime width_ns);
    #(width_ns / 4) rst_n = 1'b0;
    #1 check(code === 5'd16 && done === 1'b0,
             $sformatf("reset: code = %0d, done = %b at once, expected 16 and 0", code, done));
    #(width_ns) rst_n = 1'b1;
  endtask

  // RESET RELEASE
  // rst_n rises after_ns past a rising edge, so the next three edges are the first, second and
  // third after the release. start is first sampled at start_edge (0: raised while in reset) and
  // is then held or dropped after one period. Only the third edge may start a search.
  task automatic release_case(input realtime after_ns, input int start_edge, input bit held,
                              input int value);
    string   what;
    realtime edge_time;
    int      taken;
    what = $sformatf("release %0.3f ns after an edge, start pulsed at edge %0d", after_ns, start_edge);
    if (held) what = $sformatf("release %0.3f ns after an edge, start held from edge %0d", after_ns, start_edge);

    @(negedge clk) begin
      rst_n         = 1'b0;
      model.iref_na = model.idac_na(value) + 100;
    end
    #1 check(code === 5'd16 && done === 1'b0, $sformatf("%s: code %0d, done %b in reset", what, code, done));
    cycles(2);
    if (start_edge == 0) start = 1'b1;

    @(posedge clk) edge_time = $realtime;
    fork
      #(after_ns) rst_n = 1'b1;
      #(3 * PERIOD_NS) -> model.rearm;
      if (start_edge > 0) begin
        #(start_edge * PERIOD_NS - PERIOD_NS / 2) start = 1'b1;
        if (!held) #(PERIOD_NS) start = 1'b0;
      end
    join
    #(edge_time + 3.5 * PERIOD_NS - $realtime);

    // half a period past the third edge
    if (held || start_edge == 3) begin
      wait_done(taken);
      check(taken == search_cycles,
            $sformatf("%s: done %0d edges after the third edge, expected %0d", what, taken, search_cycles));
      check(code === 5'(value), $sformatf("%s: code %0d, expected %0d", what, code, value));

      // a few edges for the held-result check, a held start still high
      cycles(3);
    end else begin
      repeat (search_cycles + 2) begin
        @(posedge clk);
        #1 check(code === 5'd16 && done === 1'b0,
                 $sformatf("%s: lost start gave code %0d, done %b", what, code, done));
      end
    end
    @(negedge clk) start = 1'b0;
  endtask

  // TESTS
  int iref_na;
  int taken;
  int delay_ns;

  realtime release_phases[] = '{0.001, 1.0, 25.0, 50.0, 75.0, 99.0, 99.999};  // ns after a rising edge

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #(PERIOD_NS * 2.3) rst_n = 1'b1;
    #1 check(code === 5'd16 && done === 1'b0, "after the first reset: code 16 and done low");
    cycles(4);
    model.settle_ns = window_ns - 10.0;

    // every code of the range, Iref half an LSB above it
    for (int value = 0; value < 32; value++) begin
      iref_na = model.idac_na(value) + model.STEP_NA / 2;
      check(reference_code(iref_na) == value, $sformatf("reference search: code %0d", value));
      search(iref_na, $sformatf("mid-step %0d", value));
    end

    // both edges of every code
    for (int value = 0; value < 32; value++) begin
      search(model.idac_na(value) + 1, $sformatf("just above code %0d", value));
      search(model.idac_na(value) - 1, $sformatf("just below code %0d", value));
    end

    // rails
    search(model.idac_na(0) - 50000, "below code 0");
    search(0, "zero reference");
    search(model.idac_na(31) + 50000, "above code 31");
    search(32'h7fff_ffff, "largest reference");
    check(code === 5'd31, "rail: top code");

    // reset in the middle of a search, then after a finished one
    @(negedge clk) model.iref_na = model.idac_na(21) + 100;
    pulse_start;
    cycles(13);
    reset_pulse(PERIOD_NS * 2.2);
    repeat (3) begin
      @(posedge clk) #1 check(code === 5'd16 && done === 1'b0, "after a reset mid-search: no search without start");
    end
    cycles(6);
    check(code === 5'd16 && done === 1'b0, "after a reset mid-search: code 16, done low");
    search(model.idac_na(21) + 100, "after a reset mid-search");
    cycles(3);
    reset_pulse(PERIOD_NS * 1.5);
    cycles(4);
    check(code === 5'd16 && done === 1'b0, "reset after done: code 16, done low");

    // start while busy restarts from mid code
    @(negedge clk) model.iref_na = model.idac_na(5) + 100;
    pulse_start;
    cycles(14);
    search(model.idac_na(26) + 100, "restart while busy");
    @(negedge clk) model.iref_na = model.idac_na(9) + 100;
    pulse_start;
    wait_done(taken);
    check(taken == search_cycles, $sformatf("before a restart: done after %0d edges", taken));
    pulse_start;
    cycles(search_cycles - 3);
    @(negedge clk) start = 1'b1;
    @(posedge clk) -> model.rearm;
    #1 check(done === 1'b0, "restart at the last decision: done stays low");
    @(negedge clk) start = 1'b0;
    wait_done(taken);
    check(taken == search_cycles, $sformatf("restart at the last decision: done after %0d edges", taken));
    check(code === 5'd9, $sformatf("restart at the last decision: code %0d, expected 9", code));

    // start held high makes one search
    @(negedge clk) begin
      model.iref_na = model.idac_na(12) + 100;
      start = 1'b1;
    end
    @(posedge clk) -> model.rearm;
    wait_done(taken);
    check(taken == search_cycles, $sformatf("start held high: done after %0d edges", taken));
    cycles(2 * search_cycles);
    check(done === 1'b1 && code === 5'd12, $sformatf("start held high: code %0d, done %b", code, done));
    @(negedge clk) start = 1'b0;

    // reset released at several phases of the clock, 1 ps from an edge on either side among them
    foreach (release_phases[phase]) begin
      for (int start_edge = 1; start_edge <= 3; start_edge++)
        release_case(release_phases[phase], start_edge, 1'b0, (7 * phase + 3 * start_edge) % 32);
      release_case(release_phases[phase], 0, 1'b1, (7 * phase + 13) % 32);
      release_case(release_phases[phase], 2, 1'b1, (7 * phase + 22) % 32);
    end

    // cmp valid for 20 ps around the deciding edge alone
    model.settle_ns = window_ns - 0.01;
    model.valid_ns  = 0.02;
    for (int value = 0; value < 32; value += 3)
      search(model.idac_na(value) + 100, $sformatf("cmp 10 ps before the deciding edge, code %0d", value));
    search(model.idac_na(31) + 100, "cmp 10 ps before the deciding edge, code 31");

    // cmp settled 10 ps after the deciding edge: the x is read as 0 at every bit
    model.settle_ns = window_ns + 0.01;
    model.valid_ns  = 0.0;
    @(negedge clk) model.iref_na = model.idac_na(31) + 100;
    pulse_start;
    wait_done(taken);
    check(taken == search_cycles && code === 5'd0,
          $sformatf("cmp after the deciding edge: code %0d after %0d edges, expected 0", code, taken));
    model.settle_ns = window_ns - 10.0;

    // cmp floating
    @(negedge clk) begin
      use_random = 1'b1;
      random_cmp = 1'bz;
    end
    pulse_start;
    wait_done(taken);
    check(taken == search_cycles && code === 5'd0,
          $sformatf("cmp floating: code %0d after %0d edges, expected 0", code, taken));
    random_cmp = 1'b0;

    // random legal inputs, reset pulses among them
    use_random = 1'b1;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      delay_ns = 1 + $urandom(seed) % 98;
      #(delay_ns == 50 ? 49 : delay_ns);
      if ($urandom(seed) % 40 == 0) start = ~start;
      if ($urandom(seed) % 3 == 0) random_cmp = ~random_cmp;
      if ($urandom(seed) % 500 == 0) rst_n = 1'b0;
      else if (!rst_n && $urandom(seed) % 4 == 0) rst_n = 1'b1;
      @(negedge clk);
    end
    rst_n = 1'b1;
    start = 1'b0;
    use_random = 1'b0;
    cycles(3);
    search(model.idac_na(17) + 100, "after the random inputs");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD_NS * 200000);
    check(1'b0, "watchdog: the testbench did not finish");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
