  localparam real PERIOD = 62.5;
  localparam int LIMIT = 120;
  localparam real SAME_LEVEL = 1.0e-5;

  logic        clk, rst_n, start, test;
  logic [3:0]  ton;

  // nets, so that an output can be forced unknown
  wire         enda_hi, endb_hi, mux_test, mux_swap;
  wire         samp_top, samp, conv, cmp_en;
  wire  [6:0]  dac_u;
  wire  [5:0]  dac_b;
  wire         dac_lsb, dac_half;
  wire         rdy_comparator, rdy, dec;
  wire  [9:0]  d1, d2;
  wire  [11:0] diff;
  wire         done, err;

  rutherm_ctrl dut (.*);
  rutherm_analog analog (.rdy(rdy_comparator), .*);

  // RDY reaches the logic 0.3 ns after DEC, through the ready buffer. The kit's cell models have no delay, so
  // without it DEC and RDY would race through the routed netlist's input buffers and clock tree
  assign #0.3 rdy = rdy_comparator;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (at %0.2f ns)", name, $realtime);
    end
  endtask

  // clock that stops low
  bit clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_running || clk === 1'b1)
      clk = clk !== 1'b1;
  end

  // outputs unknown once RST_N has been low, each output counted once
  bit reset_seen = 1'b0;
  int unknown_outputs = 0;
  bit [16:0] flagged = '0;

  task automatic flag(input int index, input bit unknown, input string name);
    if (reset_seen && unknown && !flagged[index]) begin
      flagged[index] = 1'b1;
      unknown_outputs++;
      $display("FAIL unknown output %s (at %0.2f ns)", name, $realtime);
    end
  endtask

  // $isunknown of a concatenation can return 1 for defined bits in Icarus 13, so each output is tested alone
  task automatic look_for_unknowns();
    flag(0, $isunknown(enda_hi), "enda_hi");
    flag(1, $isunknown(endb_hi), "endb_hi");
    flag(2, $isunknown(mux_test), "mux_test");
    flag(3, $isunknown(mux_swap), "mux_swap");
    flag(4, $isunknown(samp_top), "samp_top");
    flag(5, $isunknown(samp), "samp");
    flag(6, $isunknown(conv), "conv");
    flag(7, $isunknown(cmp_en), "cmp_en");
    flag(8, $isunknown(dac_u), "dac_u");
    flag(9, $isunknown(dac_b), "dac_b");
    flag(10, $isunknown(dac_lsb), "dac_lsb");
    flag(11, $isunknown(dac_half), "dac_half");
    flag(12, $isunknown(d1), "d1");
    flag(13, $isunknown(d2), "d2");
    flag(14, $isunknown(diff), "diff");
    flag(15, $isunknown(done), "done");
    flag(16, $isunknown(err), "err");
  endtask

  always @(negedge rst_n)
    if (!reset_seen) begin
      #0.01;
      reset_seen = 1'b1;
      look_for_unknowns();
    end

  always @(enda_hi, endb_hi, mux_test, mux_swap, samp_top, samp, conv, cmp_en,
           dac_u, dac_b, dac_lsb, dac_half, d1, d2, diff, done, err)
    look_for_unknowns();

  // one output made unknown for 20 ns, to show that the count sees it
  string forced = "";
  real force_at = 2000.0;

  task automatic force_output(input bit on);
    if (on) begin
      if (forced == "enda_hi") force enda_hi = 1'bx;
      else if (forced == "endb_hi") force endb_hi = 1'bx;
      else if (forced == "mux_test") force mux_test = 1'bx;
      else if (forced == "mux_swap") force mux_swap = 1'bz;
      else if (forced == "samp_top") force samp_top = 1'bx;
      else if (forced == "samp") force samp = 1'bx;
      else if (forced == "conv") force conv = 1'bx;
      else if (forced == "cmp_en") force cmp_en = 1'bz;
      else if (forced == "dac_u") force dac_u = 7'b00x1111;
      else if (forced == "dac_b") force dac_b = 6'bz00000;
      else if (forced == "dac_lsb") force dac_lsb = 1'bx;
      else if (forced == "dac_half") force dac_half = 1'bx;
      else if (forced == "d1") force d1 = 10'b0x00000000;
      else if (forced == "d2") force d2 = 10'bz;
      else if (forced == "diff") force diff = 12'bx;
      else if (forced == "done") force done = 1'bx;
      else if (forced == "err") force err = 1'bz;
      else $fatal(1, "no output named %s", forced);
    end else begin
      if (forced == "enda_hi") release enda_hi;
      else if (forced == "endb_hi") release endb_hi;
      else if (forced == "mux_test") release mux_test;
      else if (forced == "mux_swap") release mux_swap;
      else if (forced == "samp_top") release samp_top;
      else if (forced == "samp") release samp;
      else if (forced == "conv") release conv;
      else if (forced == "cmp_en") release cmp_en;
      else if (forced == "dac_u") release dac_u;
      else if (forced == "dac_b") release dac_b;
      else if (forced == "dac_lsb") release dac_lsb;
      else if (forced == "dac_half") release dac_half;
      else if (forced == "d1") release d1;
      else if (forced == "d2") release d2;
      else if (forced == "diff") release diff;
      else if (forced == "done") release done;
      else if (forced == "err") release err;
    end
  endtask

  initial
    if ($value$plusargs("force_unknown=%s", forced)) begin
      void'($value$plusargs("force_at=%f", force_at));
      #(force_at);
      force_output(1'b1);
      #20.0;
      force_output(1'b0);
    end

  // record of the present measurement
  bit      expect_test = 1'b0;
  int      expect_trim = 0;
  int      edges = 0;
  int      track_edge = -1;
  int      bridge_pulses = 0;
  int      samples = 0;
  int      conversions = 0;
  real     sampled[2];
  logic    sampled_end_a[2], sampled_end_b[2], sampled_test[2], sampled_swap[2];
  real     track_clk[2], on_clk[2], swap_clk;
  realtime bridge_rose[2], track_began[2], swap_rose;
  realtime start_time = 0.0, done_time = 0.0;
  bit      activity = 1'b0;

  // comparator plan for the two conversions: decisions before it hangs (-1 never), and a late RDY
  int  plan_stop[2] = '{-1, -1};
  real plan_late = -1.0;

  task automatic clear_record();
    edges = 0;
    track_edge = -1;
    bridge_pulses = 0;
    samples = 0;
    conversions = 0;
    track_clk = '{-1.0, -1.0};
    on_clk = '{-1.0, -1.0};
    swap_clk = -1.0;
    sampled = '{0.0, 0.0};
  endtask

  always @(posedge clk) edges++;

  always @(posedge enda_hi) begin
    bridge_rose[0] = $realtime;
    bridge_pulses++;
    if (track_edge < 0)
      track_edge = edges;
  end

  always @(posedge endb_hi) begin
    bridge_rose[1] = $realtime;
    bridge_pulses++;
  end

  always @(negedge enda_hi) on_clk[0] = ($realtime - bridge_rose[0]) / PERIOD;
  always @(negedge endb_hi) on_clk[1] = ($realtime - bridge_rose[1]) / PERIOD;

  always @(posedge mux_test) begin
    if (track_edge < 0)
      track_edge = edges;
    if (samples == 0)
      track_began[0] = $realtime;
  end

  // in test mode the second track begins as the top plates close again, a CLK after the legs are crossed
  always @(posedge samp_top)
    if (rst_n === 1'b1 && samples == 1)
      track_began[1] = $realtime;

  always @(posedge mux_swap) swap_rose = $realtime;

  always @(posedge conv) begin
    if (conversions < 2) begin
      analog.stop_after = plan_stop[conversions];
      analog.late_rdy_ns = plan_late;
    end
    conversions++;
  end

  always @(negedge samp_top)
    if (rst_n === 1'b1) begin
      realtime fell;
      fell = $realtime;
      #0.01;
      if (samples < 2) begin
        sampled[samples] = analog.sampled_p - analog.sampled_n;
        sampled_end_a[samples] = enda_hi;
        sampled_end_b[samples] = endb_hi;
        sampled_test[samples] = mux_test;
        sampled_swap[samples] = mux_swap;
        if (enda_hi === 1'b1)
          track_clk[samples] = (fell - bridge_rose[0]) / PERIOD;
        else if (endb_hi === 1'b1)
          track_clk[samples] = (fell - bridge_rose[1]) / PERIOD;
        else if (mux_test === 1'b1)
          track_clk[samples] = (fell - track_began[samples]) / PERIOD;
        if (samples == 1 && mux_swap === 1'b1)
          swap_clk = (fell - swap_rose) / PERIOD;
      end
      samples++;
    end

  always @(posedge done) done_time = $realtime;

  always @(posedge enda_hi, posedge endb_hi, posedge mux_test, posedge conv, negedge samp_top)
    activity = 1'b1;

  // rules that hold at every instant
  realtime samp_top_fell = 0.0, samp_fell = 0.0, conv_rose = 0.0;

  always @(negedge samp_top) samp_top_fell = $realtime;

  always @(negedge samp)
    if (rst_n === 1'b1)
      check($realtime - samp_top_fell > PERIOD / 2 - 0.01 && $realtime - samp_top_fell < PERIOD / 2 + 0.01,
            "bottom plates open half a CLK after the top plates");

  always @(negedge samp) samp_fell = $realtime;

  always @(posedge conv) begin
    conv_rose = $realtime;
    check(samp === 1'b0 && $realtime - samp_fell > PERIOD / 2 - 0.01 && $realtime - samp_fell < PERIOD / 2 + 0.01,
          "DAC drivers take over half a CLK after the bottom plates open");
    #0.01;
    check(enda_hi === 1'b0 && endb_hi === 1'b0, "bridge off when the conversion starts");
    check(dac_u === 7'b0001111 && dac_b === 6'd0 && dac_lsb === 1'b0 && dac_half === 1'b0,
          "conversion starts from a trial of U1 to U4");
  end

  always @(posedge cmp_en)
    check(conv === 1'b1 && $realtime - conv_rose > PERIOD / 2 - 0.01 && $realtime - conv_rose < PERIOD / 2 + 0.01,
          "comparator enabled half a CLK after CONV");

  always @(negedge conv)
    if (rst_n === 1'b1) begin
      check($realtime - conv_rose < 7 * PERIOD + 0.01, "conversion and copy longer than the 6 CLK watchdog and 1 CLK");
      #0.01;
      check(dac_u === 7'd0 && dac_b === 6'd0 && dac_lsb === 1'b0 && dac_half === 1'b0,
            "DAC drivers not released with CONV");
    end

  always @(posedge samp)
    if (rst_n === 1'b1)
      check(conv === 1'b0, "bottom plates closed onto driven DAC segments");

  always @(enda_hi, endb_hi)
    check(!(enda_hi === 1'b1 && endb_hi === 1'b1), "both bridge ends high");

  always @(posedge enda_hi, posedge endb_hi) begin
    #0.01;
    check(mux_test === 1'b0 && !expect_test, "bridge powered in test mode");
  end

  always @(posedge mux_test)
    check(expect_test, "test inputs selected in a measurement started in normal mode");

  always @(posedge mux_swap)
    check(expect_test && samples == 1, "test legs crossed before the first conversion was sampled");

  always @(posedge err) begin
    #0.01;
    check(done === 1'b1, "ERR rises only with DONE");
  end

  // expected codes, from the code law at the sampled difference
  function automatic int code_law(input real difference);
    real level;
    level = $floor(1022.0 + 8192.0 * difference / analog.vdd);
    if (level < 0.0)
      return 0;
    if (level > 2047.0)
      return 2047;
    return int'(level);
  endfunction

  function automatic int decided(input int code, input int decisions);
    return decisions >= 11 ? code : code & ~((1 << (11 - decisions)) - 1);
  endfunction

  // measurement steps
  task automatic pulse_start(input string name);
    start = 1'b1;
    start_time = $realtime;
    #0.1;
    check(done === 1'b0 && err === 1'b0, {name, ": DONE and ERR fall at the START edge"});
    #4.9;
    start = 1'b0;
  endtask

  task automatic pulse_start_ignored(input string name);
    bit was_done;
    was_done = done;
    start = 1'b1;
    #0.1;
    check(done === was_done, {name, ": DONE moved at an ignored START"});
    #4.9;
    start = 1'b0;
  endtask

  task automatic begin_measurement(input bit test_mode, input int trim, input string name);
    test = test_mode;
    ton = trim[3:0];
    expect_test = test_mode;
    expect_trim = trim;
    @(negedge clk);
    #7.0;
    clear_record();
    pulse_start(name);
  endtask

  task automatic wait_done(input string name);
    for (int half = 0; done !== 1'b1 && half < 2 * LIMIT; half++)
      #(PERIOD / 2);
    check(done === 1'b1, $sformatf("%s: no DONE within %0d CLK", name, LIMIT));
  endtask

  task automatic check_codes(input string name, input int first_decisions, input int second_decisions,
                             input bit err_expected);
    int first, second;
    if (samples != 2) begin
      check(1'b0, $sformatf("%s: codes not checked, %0d samples", name, samples));
      return;
    end
    first = decided(code_law(sampled[0]), first_decisions);
    second = decided(code_law(sampled[1]), second_decisions);
    check(d1 === first >> 1, $sformatf("%s: D1 is %0d, expected %0d", name, d1, first >> 1));
    check(d2 === second >> 1, $sformatf("%s: D2 is %0d, expected %0d", name, d2, second >> 1));
    check(!$isunknown(diff) && $signed(diff) == first - second,
          $sformatf("%s: DIFF is %0d, expected %0d", name, $signed(diff), first - second));
    check(err === err_expected, $sformatf("%s: ERR is %b, expected %b", name, err, err_expected));
  endtask

  task automatic check_sequence(input string name);
    check(samples == 2, $sformatf("%s: %0d samples, expected 2", name, samples));
    check(track_edge == 4, $sformatf("%s: track begins on CLK edge %0d after START, expected 4", name, track_edge));
    if (samples != 2)
      return;
    if (expect_test) begin
      check(bridge_pulses == 0, $sformatf("%s: bridge powered %0d times in test mode", name, bridge_pulses));
      check(sampled_test[0] === 1'b1 && sampled_swap[0] === 1'b0,
            {name, ": first conversion not sampled from the straight test inputs"});
      check(sampled_test[1] === 1'b1 && sampled_swap[1] === 1'b1,
            {name, ": second conversion not sampled from the crossed test inputs"});
      check($abs(sampled[0] - analog.vdiff) < SAME_LEVEL && $abs(sampled[1] + analog.vdiff) < SAME_LEVEL,
            $sformatf("%s: sampled %0.6f and %0.6f V for a test input of %0.6f V", name, sampled[0], sampled[1],
                      analog.vdiff));
      for (int side = 0; side < 2; side++)
        check($abs(track_clk[side] - (21 + expect_trim)) < 0.01,
              $sformatf("%s: test-mode track of %0.2f CLK in conversion %0d, expected %0d", name, track_clk[side],
                        side + 1, 21 + expect_trim));
      check($abs(swap_clk - (22 + expect_trim)) < 0.01,
            $sformatf("%s: test legs crossed %0.2f CLK before the second sample, expected %0d", name, swap_clk,
                      22 + expect_trim));
    end else begin
      check(bridge_pulses == 2, $sformatf("%s: bridge powered %0d times, expected 2", name, bridge_pulses));
      check(sampled_test[0] === 1'b0 && sampled_end_a[0] === 1'b1 && sampled_end_b[0] === 1'b0,
            {name, ": first conversion not sampled with end A high"});
      check(sampled_test[1] === 1'b0 && sampled_end_a[1] === 1'b0 && sampled_end_b[1] === 1'b1,
            {name, ": second conversion not sampled with end B high"});
      check($abs(sampled[0] + sampled[1]) < SAME_LEVEL,
            $sformatf("%s: the polarities sampled %0.6f and %0.6f V", name, sampled[0], sampled[1]));
      for (int side = 0; side < 2; side++) begin
        check($abs(on_clk[side] - (22 + expect_trim)) < 0.01,
              $sformatf("%s: bridge on for %0.2f CLK in polarity %0d, expected %0d", name, on_clk[side], side + 1,
                        22 + expect_trim));
        check($abs(track_clk[side] - (21 + expect_trim)) < 0.01,
              $sformatf("%s: track of %0.2f CLK in polarity %0d, expected %0d", name, track_clk[side], side + 1,
                        21 + expect_trim));
      end
    end
  endtask

  task automatic measure(input bit test_mode, input int trim, input string name);
    begin_measurement(test_mode, trim, name);
    wait_done(name);
    check_codes(name, 11, 11, 1'b0);
    check_sequence(name);
  endtask

  task automatic check_sleep(input string name);
    check(enda_hi === 1'b0 && endb_hi === 1'b0 && mux_test === 1'b0 && mux_swap === 1'b0,
          {name, ": bridge or test mux not at rest"});
    check(samp_top === 1'b1 && samp === 1'b1 && conv === 1'b0 && cmp_en === 1'b0,
          {name, ": sampler or loop not at rest"});
    check(dac_u === 7'd0 && dac_b === 6'd0 && dac_lsb === 1'b0 && dac_half === 1'b0, {name, ": DAC not cleared"});
  endtask

  task automatic check_reset(input string name);
    check_sleep(name);
    check(done === 1'b0 && err === 1'b0 && d1 === 10'd0 && d2 === 10'd0 && diff === 12'd0,
          {name, ": results not cleared"});
  endtask

  // DONE stays and nothing starts without a START that is taken
  task automatic check_stays_done(input string name);
    activity = 1'b0;
    repeat (20) @(posedge clk);
    check(done === 1'b1 && !activity, {name, ": another measurement began"});
  endtask

  task automatic finish_bench();
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish(0);
  endtask
