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
  logic        dac_lsb, dac_half;
  logic [9:0]  d1, d2;
  logic [11:0] diff;
  logic        done, err;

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
  real late_ns = -1.0;       // the hung decision still ends this long after CMP_EN falls, -1 for never
  real offset = 0.0;         // comparator offset in LSB
  real loop_ns = 3.0;
  real decision_ns = 5.0;
  real ready_ns = 1.0;
  real reset_ns = 1.5;
  int  samples_test = 0;
  int  samples_bridge = 0;

  function automatic real threshold();
    int units;
    units = 64 * $countones(dac_u) + dac_b;
    return 2.0 * units - 511.75 + dac_lsb + 0.5 * dac_half;
  endfunction

  // reference in half codes, {code, half bit}, with the bits after the first decisions at 0
  function automatic int half_code(input real x);
    real level;
    level = $floor(2.0 * x + 1023.5);
    if (level < 0.0)
      return 0;
    if (level > 2047.0)
      return 2047;
    return int'(level);
  endfunction

  function automatic int resolved(input real x, input int decisions);
    int kept;
    kept = decisions > 11 ? 11 : decisions;
    return half_code(x) & ~((1 << (11 - kept)) - 1);
  endfunction

  always @(negedge samp_top)
    if (rst_n) begin
      if (mux_test) begin
        check(!enda_hi && !endb_hi, "bridge powered in test mode");
        held = mux_swap ? -test_input : test_input;
        samples_test++;
      end else if (enda_hi && !endb_hi) begin
        held = bridge_input;
        samples_bridge++;
      end else if (endb_hi && !enda_hi) begin
        held = -bridge_input;
        samples_bridge++;
      end else begin
        check(1'b0, "bridge off at the sampling instant");
        held = 0.0;
      end
    end

  task automatic ready_pulse();
    rdy = 1'b1;
    #(reset_ns);
    rdy = 1'b0;
  endtask

  initial forever begin
    wait (cmp_en === 1'b1);
    #(loop_ns);
    if (cmp_en === 1'b1) begin
      if (answers_left == 0) begin
        wait (cmp_en !== 1'b1);
        if (late_ns >= 0.0) begin
          #(late_ns);
          late_ns = -1.0;
          dec = 1'b1;
          ready_pulse();
        end
      end else begin
        #(decision_ns);
        dec = held > threshold() + offset;
        #(ready_ns);
        if (answers_left > 0)
          answers_left--;
        ready_pulse();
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
        || $isunknown(dac_u) || $isunknown(dac_b) || $isunknown(dac_lsb) || $isunknown(dac_half)
        || $isunknown(d1) || $isunknown(d2) || $isunknown(diff) || $isunknown(done) || $isunknown(err);
  endfunction

  always @(enda_hi, endb_hi, mux_test, mux_swap, samp_top, samp, conv, cmp_en,
           dac_u, dac_b, dac_lsb, dac_half, d1, d2, diff, done, err)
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

  always @(posedge err)
    check(done, "err rose without done");

  // sequence recorder
  realtime start_time = 0.0;
  realtime done_time = 0.0;
  realtime bridge_rose[2];
  real     track_length[2];
  real     on_length[2];

  always @(posedge start) start_time = $realtime;
  always @(posedge done) done_time = $realtime;

  always @(posedge enda_hi) bridge_rose[0] = $realtime;
  always @(posedge endb_hi) bridge_rose[1] = $realtime;
  always @(negedge enda_hi) on_length[0] = ($realtime - bridge_rose[0]) / PERIOD;
  always @(negedge endb_hi) on_length[1] = ($realtime - bridge_rose[1]) / PERIOD;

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
      check(dac_u == 7'b0001111 && dac_b == 6'd0 && !dac_lsb && !dac_half, "DAC not at the initial trial");
      check(!cmp_en, "cmp_en rose with conv");
      @(negedge clk);
      #0.01;
      check(cmp_en, "cmp_en not raised at the negedge after conv");
    end

  // loop stops at the eleventh decision
  int conversion_edges = 0;

  always @(posedge conv) conversion_edges = 0;

  // decisions taken by each conversion of the last measurement
  int edges_seen[2] = '{0, 0};

  always @(negedge conv) begin
    edges_seen[0] = edges_seen[1];
    edges_seen[1] = conversion_edges;
  end

  always @(posedge rdy)
    if (cmp_en) begin
      conversion_edges++;
      #0.001;
      if (conversion_edges == 11)
        check(!cmp_en, "cmp_en still high after the eleventh decision");
    end

  // test mode only where the measurement was started in it
  bit test_allowed = 1'b0;

  always @(posedge mux_test) check(test_allowed, "mux_test in a measurement started in normal mode");

  always @(posedge enda_hi, posedge endb_hi) begin
    #0.01;
    check(!mux_test, "bridge driven in test mode");
  end

  task automatic check_sleep(input string where);
    check(!enda_hi && !endb_hi && !mux_test && !mux_swap, {where, ": bridge or mux not in sleep"});
    check(samp_top && samp && !conv && !cmp_en, {where, ": sampler or loop not in sleep"});
    check(dac_u == 0 && dac_b == 0 && !dac_lsb && !dac_half, {where, ": DAC not cleared"});
  endtask

  task automatic pulse_start();
    start = 1'b1;
    #0.1;
    check(!done && !err, "done or err did not fall at the start edge");
    #4.9;
    start = 1'b0;
  endtask

  task automatic pulse_start_ignored();
    start = 1'b1;
    #5.0;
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

  task automatic begin_measurement(input real x);
    bridge_input = x;
    test_input = x;
    samples_test = 0;
    samples_bridge = 0;
    @(negedge clk);
    #7.0;
    pulse_start();
  endtask

  task automatic measure(input real x, input int limit, output int cycles);
    begin_measurement(x);
    wait_done(limit, cycles);
  endtask

  task automatic check_result(input real first_input, input real second_input, input int first_decisions,
                              input int second_decisions, input bit err_expected, input string where);
    int first, second;
    first = resolved(first_input - offset, first_decisions);
    second = resolved(second_input - offset, second_decisions);
    check(d1 == first >> 1, $sformatf("%s: d1 = %0d, expected %0d", where, d1, first >> 1));
    check(d2 == second >> 1, $sformatf("%s: d2 = %0d, expected %0d", where, d2, second >> 1));
    check($signed(diff) == first - second,
          $sformatf("%s: diff = %0d, expected %0d", where, $signed(diff), first - second));
    check(err == err_expected, $sformatf("%s: err = %b", where, err));
  endtask

  task automatic check_codes(input real x, input string where);
    check_result(x, -x, 11, 11, 1'b0, where);
  endtask

  task automatic check_mode(input bit test_mode, input string where);
    check(samples_test == (test_mode ? 2 : 0) && samples_bridge == (test_mode ? 0 : 2),
          $sformatf("%s: %0d samples in test mode and %0d from the bridge", where, samples_test, samples_bridge));
  endtask

  task automatic check_on_time(input int trim, input string where);
    for (int side = 0; side < 2; side++) begin
      check(track_length[side] > 21.0 + trim - 0.01 && track_length[side] < 21.0 + trim + 0.01,
            $sformatf("%s: track of %0.2f CLK in polarity %0d", where, track_length[side], side + 1));
      check(on_length[side] > 22.0 + trim - 0.01 && on_length[side] < 22.0 + trim + 0.01,
            $sformatf("%s: bridge on for %0.2f CLK in polarity %0d", where, on_length[side], side + 1));
    end
  endtask

  // no new measurement after done
  task automatic check_stays_done(input string where);
    repeat (10) @(posedge clk);
    check(done && !enda_hi && !endb_hi && samp_top && !conv, {where, ": another measurement began"});
  endtask

  real inputs[24] = '{-600.0, -511.76, -511.74, -511.26, -511.24, -510.76, -510.74, -0.76, -0.74, -0.26,
                      -0.24, 0.24, 0.26, 37.9, -200.3, 100.24, 100.26, 100.74, 100.76, 510.24, 511.24,
                      511.26, 511.74, 700.0};
  real test_inputs[6] = '{-300.26, -77.74, 0.24, 77.7, 250.76, 341.0};
  int  trims[3] = '{-8, 0, 7};
  int  hang_after[4] = '{0, 1, 5, 9};
  int  cycles;
  int  typical_cycles;

  initial begin
    #1.0;
    rst_n = 1'b0;
    #19.0;
    reset_seen = 1'b1;
    #0.1;
    check_sleep("in reset");
    check(!done && !err && d1 == 0 && d2 == 0 && diff == 0, "outputs not cleared in reset");
    #30.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_sleep("idle after reset");

    // codes and half codes over the range
    foreach (inputs[i]) begin
      measure(inputs[i], 80, cycles);
      check_codes(inputs[i], $sformatf("x = %0.2f", inputs[i]));
      check_mode(1'b0, $sformatf("x = %0.2f", inputs[i]));
      check_sleep("after done");
      if (i == 0)
        typical_cycles = cycles;
    end
    $display("measurement_clk = %0d", typical_cycles);

    // comparator offset swept over one code: DIFF / 2 within half a code of the ideal D1 - D2
    for (int tenth = -5; tenth <= 5; tenth++) begin
      offset = 0.1 * tenth + 0.01;
      measure(37.9, 80, cycles);
      check_codes(37.9, $sformatf("offset %0.2f", offset));
      check($abs($signed(diff) / 2.0 - 2.0 * 37.9) < 0.5,
            $sformatf("offset %0.2f: diff / 2 = %0.1f for an input of %0.1f",
                      offset, $signed(diff) / 2.0, 2.0 * 37.9));
    end
    offset = 0.0;

    // test mode over the range, mux crossed for the second conversion
    test = 1'b1;
    test_allowed = 1'b1;
    foreach (test_inputs[i]) begin
      begin_measurement(0.0);
      bridge_input = 1000.0;
      test_input = test_inputs[i];
      @(negedge samp_top);
      check(mux_test && !mux_swap, "test mode polarity 1: mux");
      @(negedge samp_top);
      check(mux_test && mux_swap, "test mode polarity 2: mux");
      wait_done(80, cycles);
      check_codes(test_inputs[i], $sformatf("test mode, x = %0.2f", test_inputs[i]));
      check_mode(1'b1, "test mode");
      check_sleep("after test mode");
    end
    test = 1'b0;
    test_allowed = 1'b0;

    // track and on-time against TON
    foreach (trims[i]) begin
      ton = trims[i][3:0];
      measure(100.0, 80, cycles);
      check_on_time(trims[i], $sformatf("ton = %0d", trims[i]));
      $display("track_clk[ton = %0d] = %0.2f, on_clk = %0.2f, measurement_clk = %0d",
               trims[i], track_length[0], on_length[0], cycles);
    end
    ton = 4'd0;

    // TEST and TON changed on the START edge and just after it are taken
    fork
      begin
        @(posedge start);
        ton = 4'd5;
      end
    join_none
    measure(-44.4, 80, cycles);
    check_codes(-44.4, "ton changed on the start edge");
    check_on_time(5, "ton changed on the start edge");

    fork
      begin
        @(posedge start);
        #1.0;
        ton = -4'sd3;
      end
    join_none
    measure(44.6, 80, cycles);
    check_codes(44.6, "ton changed after the start edge");
    check_on_time(-3, "ton changed after the start edge");
    ton = 4'd0;

    test_allowed = 1'b1;
    fork
      begin
        @(posedge start);
        test = 1'b1;
      end
    join_none
    begin_measurement(0.0);
    bridge_input = 1000.0;
    test_input = 60.3;
    wait_done(80, cycles);
    check_codes(60.3, "test changed on the start edge");
    check_mode(1'b1, "test changed on the start edge");

    fork
      begin
        @(posedge start);
        #1.0;
        test = 1'b0;
      end
    join_none
    test_allowed = 1'b0;
    measure(-60.3, 80, cycles);
    check_codes(-60.3, "test changed after the start edge");
    check_mode(1'b0, "test changed after the start edge");

    // changes on the edge that takes the request: either value, but one for the whole measurement
    ton = -4'sd8;
    fork
      begin
        @(posedge start);
        repeat (3) @(posedge clk);
        check(dut.taken === 1'b1, "sequence missed the edge that takes the request");
        ton = 4'd7;
      end
    join_none
    measure(20.1, 80, cycles);
    check_codes(20.1, "ton changed on the taking edge");
    check($abs(on_length[0] - on_length[1]) < 0.01
          && ($abs(on_length[0] - 14.0) < 0.01 || $abs(on_length[0] - 29.0) < 0.01),
          $sformatf("ton changed on the taking edge: on for %0.2f and %0.2f CLK", on_length[0], on_length[1]));
    ton = 4'd0;

    test_allowed = 1'b1;
    fork
      begin
        @(posedge start);
        repeat (3) @(posedge clk);
        check(dut.taken === 1'b1, "sequence missed the edge that takes the request");
        test = 1'b1;
      end
    join_none
    measure(-20.1, 80, cycles);
    check_codes(-20.1, "test changed on the taking edge");
    check(samples_test + samples_bridge == 2 && (samples_test == 0 || samples_bridge == 0),
          $sformatf("test changed on the taking edge: %0d samples in test mode, %0d from the bridge",
                    samples_test, samples_bridge));
    test = 1'b0;
    test_allowed = 1'b0;

    // changes during the measurement are not taken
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
    check_mode(1'b0, "inputs changed during the measurement");
    check_on_time(0, "inputs changed during the measurement");
    ton = 4'd0;
    test = 1'b0;

    // START during a measurement is ignored and DONE still comes
    begin_measurement(42.4);
    repeat (20) @(posedge clk);
    pulse_start_ignored();
    repeat (15) @(posedge clk);
    pulse_start_ignored();
    wait_done(80, cycles);
    check_codes(42.4, "start during the measurement");
    check_stays_done("start during the measurement");

    fork
      begin
        @(posedge conv);
        @(posedge conv);
        @(posedge cmp_en);
        #20.0;
        pulse_start_ignored();
      end
    join_none
    measure(-42.4, 80, cycles);
    check_codes(-42.4, "start during the second conversion");
    check_stays_done("start during the second conversion");

    fork
      begin
        @(posedge conv);
        @(posedge conv);
        @(negedge conv);
        #10.0;
        check(!done, "finish cycle not reached");
        pulse_start_ignored();
      end
    join_none
    measure(42.6, 80, cycles);
    check_codes(42.6, "start in the finish cycle");
    check_stays_done("start in the finish cycle");

    // START just after DONE is taken
    begin_measurement(150.6);
    @(posedge done);
    check_codes(150.6, "before a start just after done");
    #0.05;
    bridge_input = -150.6;
    pulse_start();
    wait_done(80, cycles);
    check_codes(-150.6, "start just after done");

    // back to back with CLK stopped between, the first ended by the watchdog
    fork
      begin
        @(posedge conv);
        answers_left = 3;
        @(posedge conv);
        answers_left = -1;
      end
    join_none
    measure(-88.6, 80, cycles);
    check_result(-88.6, 88.6, 3, 11, 1'b1, "before CLK stopped");
    clock_running = 1'b0;
    #200.0;
    bridge_input = -88.6;
    pulse_start();
    #300.0;
    check(!done && !err && !enda_hi, "done came back or the bridge moved with CLK stopped");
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
    check(!done && !err && d1 == 0 && d2 == 0 && diff == 0, "codes not cleared by reset in track");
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

    // TON floating when the request is taken, then reset
    ton = 4'bzzzz;
    begin_measurement(12.3);
    repeat (40) @(posedge clk);
    ton = 4'd0;
    rst_n = 1'b0;
    #0.1;
    check_sleep("reset after a floating ton");
    #50.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    measure(12.3, 80, cycles);
    check_codes(12.3, "after a floating ton and reset");

    // comparator that hangs: the watchdog ends both conversions
    ton = 4'd7;
    answers_left = 0;
    measure(123.4, 80, cycles);
    check_result(123.4, -123.4, 0, 0, 1'b1, "hung comparator");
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
    check_result(123.4, -123.4, 5, 5, 1'b1, "hung after five decisions");
    check(cycles < 80, $sformatf("hung after five decisions: %0d CLK", cycles));
    answers_left = -1;
    ton = 4'd0;

    // comparator that hangs in one polarity only
    foreach (hang_after[i])
      for (int side = 0; side < 2; side++) begin
        fork
          begin
            @(posedge conv);
            answers_left = side == 0 ? hang_after[i] : -1;
            @(posedge conv);
            answers_left = side == 1 ? hang_after[i] : -1;
          end
        join_none
        measure(123.4, 80, cycles);
        check_result(123.4, -123.4, side == 0 ? hang_after[i] : 11, side == 1 ? hang_after[i] : 11, 1'b1,
                     $sformatf("hung after %0d decisions in polarity %0d", hang_after[i], side + 1));
        answers_left = -1;
        measure(-123.4, 80, cycles);
        check_codes(-123.4, "after a hung comparator");
      end

    // a hung decision that ends after the watchdog is not taken
    for (int late = 0; late <= 60; late += 5) begin
      fork
        begin
          @(posedge conv);
          answers_left = 4;
          late_ns = late;
          @(posedge conv);
          answers_left = 7;
          late_ns = late;
        end
      join_none
      measure(-271.7, 80, cycles);
      check_result(-271.7, 271.7, 4, 7, 1'b1, $sformatf("ready %0d ns after the watchdog", late));
      answers_left = -1;
      late_ns = -1.0;
    end

    // stray RDY before CMP_EN, during sampling and after the last decision
    fork
      begin
        @(posedge conv);
        #10.0;
        dec = 1'b1;
        ready_pulse();
        @(negedge cmp_en);
        #5.0;
        dec = 1'b1;
        ready_pulse();
        @(negedge samp_top);
        #10.0;
        dec = 1'b1;
        ready_pulse();
        @(posedge conv);
        #10.0;
        dec = 1'b1;
        ready_pulse();
      end
    join_none
    measure(-333.3, 80, cycles);
    check_codes(-333.3, "stray ready");

    // slow comparator: decisions straddle the watchdog and RDY comes late
    decision_ns = 40.0;
    measure(-271.7, 80, cycles);
    check_result(-271.7, 271.7, edges_seen[0], edges_seen[1], 1'b1,
                 $sformatf("slow comparator, %0d and %0d decisions", edges_seen[0], edges_seen[1]));
    check(edges_seen[0] < 11 || edges_seen[1] < 11, "slow comparator: watchdog never cut in");
    $display("slow comparator: %0d and %0d decisions", edges_seen[0], edges_seen[1]);
    decision_ns = 5.0;

    // normal mode again
    measure(-33.3, 80, cycles);
    check_codes(-33.3, "normal mode after the faults");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2000000.0;
    $display("FAIL: testbench timed out");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
