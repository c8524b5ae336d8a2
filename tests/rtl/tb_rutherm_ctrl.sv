`timescale 1ns/1ps

module tb_rutherm_ctrl;

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        test = 1'b0;
  logic [3:0]  ton = 4'd0;
  logic        rdy = 1'b0;
  logic        dec = 1'b0;

  logic        enda_hi, endb_hi, mux_test, mux_swap;
  logic        samp_top, samp, conv, cmp_en;
  logic [6:0]  dac_u;
  logic [5:0]  dac_b;
  logic        dac_lsb;
  logic [9:0]  d1, d2;
  logic [10:0] diff;
  logic        done;

  rutherm_ctrl dut (.*);

  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // clock that can be stopped low
  bit clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_running || clk)
      clk = ~clk;
  end

  // analog stand-in
  real bridge_input = 0.0;   // differential input in LSB, polarity 1
  real test_input = 0.0;     // differential test input in LSB, mux straight
  real held = 0.0;
  int  answers_left = -1;    // decisions before the comparator hangs, -1 for never
  real loop_ns = 3.0;
  real decision_ns = 5.0;
  real ready_ns = 1.0;
  real reset_ns = 1.5;

  function automatic real threshold();
    int units;
    units = 64 * $countones(dac_u) + dac_b;
    return 2.0 * units - 511.0 - 0.75 + dac_lsb;
  endfunction

  function automatic int expected_code(input real x);
    real level;
    level = $floor(x + 511.75);
    if (level < 0.0)
      return 0;
    if (level > 1023.0)
      return 1023;
    return int'(level);
  endfunction

  always @(negedge samp_top)
    if (rst_n) begin
      if (mux_test) begin
        check(!enda_hi && !endb_hi, "bridge powered in test mode");
        held = mux_swap ? -test_input : test_input;
      end else if (enda_hi && !endb_hi) begin
        held = bridge_input;
      end else if (endb_hi && !enda_hi) begin
        held = -bridge_input;
      end else begin
        check(1'b0, "bridge off at the sampling instant");
        held = 0.0;
      end
    end

  initial forever begin
    wait (cmp_en === 1'b1);
    #(loop_ns);
    if (cmp_en === 1'b1) begin
      if (answers_left == 0) begin
        wait (cmp_en !== 1'b1);
      end else begin
        #(decision_ns);
        dec = held > threshold();
        #(ready_ns);
        rdy = 1'b1;
        if (answers_left > 0)
          answers_left--;
        #(reset_ns);
        rdy = 1'b0;
      end
    end
  end

  // unknown outputs after the first reset
  bit reset_seen = 1'b0;

  // $isunknown of a concatenation can return 1 for defined bits in Icarus 13,
  // so every output is tested on its own
  function automatic bit outputs_unknown();
    return $isunknown(enda_hi) || $isunknown(endb_hi) || $isunknown(mux_test) || $isunknown(mux_swap)
        || $isunknown(samp_top) || $isunknown(samp) || $isunknown(conv) || $isunknown(cmp_en)
        || $isunknown(dac_u) || $isunknown(dac_b) || $isunknown(dac_lsb) || $isunknown(d1)
        || $isunknown(d2) || $isunknown(diff) || $isunknown(done);
  endfunction

  always @(enda_hi, endb_hi, mux_test, mux_swap, samp_top, samp, conv, cmp_en,
           dac_u, dac_b, dac_lsb, d1, d2, diff, done)
    if (reset_seen && outputs_unknown()) begin
      unknown_outputs++;
      $display("FAIL at %0.1f ns: unknown output", $realtime);
    end

  // phase rules that hold at all times
  realtime samp_fell = 0.0;
  realtime conv_fell = 0.0;

  always @(negedge samp) samp_fell = $realtime;
  always @(negedge conv) conv_fell = $realtime;

  always @(posedge conv)
    check(!samp && $realtime - samp_fell >= PERIOD / 2 - 0.01, "conv rose within half a CLK of samp");

  always @(posedge samp)
    if (rst_n)
      check(!conv && $realtime - conv_fell >= PERIOD / 2 - 0.01, "samp rose within half a CLK of conv");

  always @(posedge cmp_en)
    check(conv && !samp, "cmp_en outside the conversion");

  always @(enda_hi, endb_hi)
    check(!(enda_hi && endb_hi), "both bridge ends high");

  // sequence recorder
  realtime start_time = 0.0;
  realtime done_time = 0.0;
  realtime bridge_rose[2];
  realtime track_length[2];

  always @(posedge start) start_time = $realtime;
  always @(posedge done) done_time = $realtime;

  always @(posedge enda_hi) bridge_rose[0] = $realtime;
  always @(posedge endb_hi) bridge_rose[1] = $realtime;

  always @(negedge samp_top)
    if (rst_n && !mux_test)
      track_length[endb_hi] = ($realtime - bridge_rose[endb_hi]) / PERIOD;

  // step 2 and 3 timing relative to the CLK edges
  always @(negedge samp_top)
    if (rst_n) begin
      #0.01;
      check(samp, "samp opened with samp_top");
      @(negedge clk);
      #0.01;
      check(!samp && conv == 1'b0, "samp not opened at the negedge after samp_top");
      @(posedge clk);
      #0.01;
      check(conv && !enda_hi && !endb_hi, "bridge not off with conv rising");
      check(dac_u == 7'b0001111 && dac_b == 6'd0 && !dac_lsb, "DAC not at the initial trial");
      check(!cmp_en, "cmp_en rose with conv");
      @(negedge clk);
      #0.01;
      check(cmp_en, "cmp_en not raised at the negedge after conv");
    end

  // loop stops at the tenth decision
  int conversion_edges = 0;

  always @(posedge conv) conversion_edges = 0;

  // decisions taken by each conversion of the last measurement
  int edges_seen[2] = '{0, 0};

  always @(negedge conv) begin
    edges_seen[0] = edges_seen[1];
    edges_seen[1] = conversion_edges;
  end

  always @(posedge rdy)
    if (conv) begin
      conversion_edges++;
      #0.001;
      if (conversion_edges == 10)
        check(!cmp_en, "cmp_en still high after the tenth decision");
    end

  task automatic check_sleep(input string where);
    check(!enda_hi && !endb_hi && !mux_test && !mux_swap, {where, ": bridge or mux not in sleep"});
    check(samp_top && samp && !conv && !cmp_en, {where, ": sampler or loop not in sleep"});
    check(dac_u == 0 && dac_b == 0 && !dac_lsb, {where, ": DAC not cleared"});
  endtask

  task automatic pulse_start();
    start = 1'b1;
    #0.1;
    check(!done, "done did not fall at the start edge");
    #4.9;
    start = 1'b0;
  endtask

  task automatic wait_done(input int limit, output int cycles);
    int count = 0;
    while (!done && count < limit * 2) begin
      #(PERIOD / 2);
      count++;
    end
    check(done, $sformatf("no done within %0d CLK", limit));
    cycles = done ? int'($ceil((done_time - start_time) / PERIOD)) : -1;
  endtask

  task automatic measure(input real x, input int limit, output int cycles);
    bridge_input = x;
    test_input = x;
    @(negedge clk);
    #7.0;
    pulse_start();
    wait_done(limit, cycles);
  endtask

  task automatic check_codes(input real x, input string where);
    int first, second, difference;
    first = expected_code(x);
    second = expected_code(-x);
    difference = first - second;
    check(d1 == first, $sformatf("%s: d1 = %0d, expected %0d", where, d1, first));
    check(d2 == second, $sformatf("%s: d2 = %0d, expected %0d", where, d2, second));
    check($signed(diff) == difference,
          $sformatf("%s: diff = %0d, expected %0d", where, $signed(diff), difference));
  endtask

  function automatic int resolved(input real x, input int decisions);
    int kept;
    kept = decisions > 10 ? 10 : decisions;
    return expected_code(x) & ~((1 << (10 - kept)) - 1);
  endfunction

  real inputs[14] = '{-600.0, -511.74, -510.76, -510.74, -0.76, -0.74, 0.24, 0.26,
                    37.9, -200.3, 510.24, 511.24, 511.26, 700.0};

  int trims[3] = '{-8, 0, 7};
  int cycles;
  int typical_cycles;

  initial begin
    #1.0;
    rst_n = 1'b0;
    #19.0;
    reset_seen = 1'b1;
    #0.1;
    check_sleep("in reset");
    check(!done && d1 == 0 && d2 == 0 && diff == 0, "outputs not cleared in reset");
    #30.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_sleep("idle after reset");

    // codes over the range
    foreach (inputs[i]) begin
      measure(inputs[i], 80, cycles);
      check_codes(inputs[i], $sformatf("x = %0.2f", inputs[i]));
      check_sleep("after done");
      if (i == 0)
        typical_cycles = cycles;
    end
    $display("measurement_clk = %0d", typical_cycles);

    // track length against TON
    foreach (trims[i]) begin
      ton = trims[i][3:0];
      measure(100.0, 80, cycles);
      check(track_length[0] > 21.0 + trims[i] - 0.01 && track_length[0] < 21.0 + trims[i] + 0.01,
            $sformatf("ton = %0d: track of %0.2f CLK in polarity 1", trims[i], track_length[0]));
      check(track_length[1] > 21.0 + trims[i] - 0.01 && track_length[1] < 21.0 + trims[i] + 0.01,
            $sformatf("ton = %0d: track of %0.2f CLK in polarity 2", trims[i], track_length[1]));
      $display("track_clk[ton = %0d] = %0.2f, measurement_clk = %0d", trims[i], track_length[0], cycles);
    end
    ton = 4'd0;

    // TON and TEST are captured at the start
    fork
      begin
        @(posedge enda_hi);
        repeat (5) @(posedge clk);
        ton = 4'd7;
        test = 1'b1;
        test_input = 300.0;
      end
    join_none
    measure(-150.0, 80, cycles);
    check_codes(-150.0, "inputs changed during the measurement");
    check(track_length[1] > 20.99 && track_length[1] < 21.01, "ton change reached polarity 2");
    ton = 4'd0;
    test = 1'b0;

    // start during a measurement is ignored
    bridge_input = 42.4;
    @(negedge clk);
    pulse_start();
    repeat (20) @(posedge clk);
    pulse_start();
    repeat (15) @(posedge clk);
    pulse_start();
    wait_done(80, cycles);
    check_codes(42.4, "start during the measurement");
    repeat (10) @(posedge clk);
    check(done && !enda_hi && !endb_hi && samp_top, "a start during the measurement began another");

    // back to back with CLK stopped between
    clock_running = 1'b0;
    #200.0;
    bridge_input = -88.6;
    pulse_start();
    #300.0;
    check(!done && !enda_hi, "done came back or the bridge moved with CLK stopped");
    clock_running = 1'b1;
    wait_done(82, cycles);
    check_codes(-88.6, "second start with CLK stopped");
    clock_running = 1'b0;
    #100.0;
    bridge_input = 310.1;
    pulse_start();
    #100.0;
    clock_running = 1'b1;
    wait_done(82, cycles);
    check_codes(310.1, "third start with CLK stopped");

    // start caught while CLK is stopped, then reset before it is taken
    clock_running = 1'b0;
    #100.0;
    pulse_start();
    #20.0;
    rst_n = 1'b0;
    #50.0;
    rst_n = 1'b1;
    clock_running = 1'b1;
    repeat (60) @(posedge clk);
    check(!done && !enda_hi && samp_top, "a start cleared by reset was taken");

    // reset in the track phase and in the conversion
    bridge_input = 5.5;
    @(negedge clk);
    pulse_start();
    repeat (10) @(posedge clk);
    #3.0;
    rst_n = 1'b0;
    #0.1;
    check_sleep("reset in track");
    check(!done && d1 == 0 && d2 == 0 && diff == 0, "codes not cleared by reset in track");
    #50.0;
    rst_n = 1'b1;
    repeat (60) @(posedge clk);
    check(!done && !enda_hi && samp_top, "sequence resumed after reset");
    measure(5.5, 80, cycles);
    check_codes(5.5, "after reset in track");

    @(negedge clk);
    pulse_start();
    @(posedge cmp_en);
    #20.0;
    rst_n = 1'b0;
    #0.1;
    check_sleep("reset in conversion");
    #50.0;
    rst_n = 1'b1;
    repeat (60) @(posedge clk);
    check(!done && !enda_hi && samp_top, "sequence resumed after reset");
    measure(-5.5, 80, cycles);
    check_codes(-5.5, "after reset in conversion");

    // comparator that hangs: the watchdog ends both conversions
    ton = 4'd7;
    answers_left = 0;
    measure(123.4, 80, cycles);
    check(d1 == 0 && d2 == 0 && diff == 0, "hung comparator: untried bits not zero");
    check(cycles < 80, $sformatf("hung comparator at ton = +7: %0d CLK", cycles));
    $display("watchdog_clk[ton = 7] = %0d", cycles);
    check(!cmp_en && !conv, "loop still enabled after the watchdog");

    // comparator that hangs after five decisions in each conversion
    fork
      begin
        @(posedge conv);
        answers_left = 5;
        @(posedge conv);
        answers_left = 5;
      end
    join_none
    measure(123.4, 80, cycles);
    check(d1 == (expected_code(123.4) & 10'b1111100000),
          $sformatf("hung after five decisions: d1 = %0d", d1));
    check(d2 == (expected_code(-123.4) & 10'b1111100000),
          $sformatf("hung after five decisions: d2 = %0d", d2));
    check(cycles < 80, $sformatf("hung after five decisions: %0d CLK", cycles));
    answers_left = -1;
    ton = 4'd0;

    // slow comparator: decisions straddle the watchdog and RDY comes late
    decision_ns = 40.0;
    measure(-271.7, 80, cycles);
    check(d1 == resolved(-271.7, edges_seen[0]) && d2 == resolved(271.7, edges_seen[1]),
          $sformatf("slow comparator: d1 = %0d, d2 = %0d after %0d and %0d decisions",
                    d1, d2, edges_seen[0], edges_seen[1]));
    check($signed(diff) == $signed({1'b0, d1}) - $signed({1'b0, d2}), "slow comparator: diff");
    check(edges_seen[0] < 10 || edges_seen[1] < 10, "slow comparator: watchdog never cut in");
    $display("slow comparator: %0d and %0d decisions", edges_seen[0], edges_seen[1]);
    decision_ns = 5.0;

    // test mode swaps the mux for the second conversion
    test = 1'b1;
    test_input = 77.7;
    bridge_input = 1000.0;
    @(negedge clk);
    pulse_start();
    @(negedge samp_top);
    check(mux_test && !mux_swap, "test mode polarity 1: mux");
    @(negedge samp_top);
    check(mux_test && mux_swap, "test mode polarity 2: mux");
    wait_done(80, cycles);
    check(d1 == expected_code(77.7) && d2 == expected_code(-77.7),
          $sformatf("test mode: d1 = %0d, d2 = %0d", d1, d2));
    check_sleep("after test mode");
    test = 1'b0;

    // normal mode again
    measure(-33.3, 80, cycles);
    check_codes(-33.3, "normal mode after test mode");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  always @(posedge mux_test) check(test, "mux_test without test");

  always @(posedge enda_hi, posedge endb_hi) begin
    #0.01;
    check(!mux_test, "bridge driven in test mode");
  end

  initial begin
    #400000.0;
    $display("FAIL: testbench timed out");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
