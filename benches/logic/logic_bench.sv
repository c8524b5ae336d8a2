`timescale 1ns/1ps

module logic_bench;

  `include "harness.svh"

  real temperatures[5] = '{0.0, 25.0, 50.3, 75.0, 100.0};
  real mismatches[7] = '{-0.5, -0.36, -0.2, -0.03, 0.1, 0.3, 0.57};
  real test_inputs[5] = '{-0.15, -0.085, 0.005, 0.07, 0.15};
  real range_inputs[4] = '{-0.3, -0.2245, 0.2245, 0.3};
  int  trims[3] = '{-8, 0, 7};
  int  stops[4] = '{0, 1, 5, 9};
  real lates[7] = '{1.0, 10.0, 30.0, 50.0, 60.0, 75.0, 120.0};

  realtime undisturbed;
  int      length;

  task automatic measure_hung(input int first, input int second, input real late, input string name);
    plan_stop = '{first, second};
    plan_late = late;
    begin_measurement(1'b0, 0, name);
    wait_done(name);
    check_codes(name, first < 0 ? 11 : first, second < 0 ? 11 : second, 1'b1);
    check_sequence(name);
    plan_stop = '{-1, -1};
    plan_late = -1.0;
  endtask

  task automatic measure_disturbed(input int point, input string name);
    begin_measurement(1'b0, 0, name);
    case (point)
      0: begin
        @(posedge enda_hi);
        repeat (10) @(posedge clk);
        #3.0;
      end
      1: begin
        @(negedge samp_top);
        #5.0;
      end
      2: begin
        @(posedge cmp_en);
        #20.0;
      end
      3: begin
        @(negedge conv);
        #10.0;
      end
      4: begin
        @(posedge endb_hi);
        repeat (5) @(posedge clk);
        #3.0;
      end
      5: begin
        @(posedge conv);
        @(posedge conv);
        @(posedge cmp_en);
        #20.0;
      end
      6: begin
        // a second edge before the first is taken
        @(posedge clk);
        #3.0;
      end
      default: begin
        // the FINISH cycle, between the second conversion's copy and DONE
        @(posedge conv);
        @(negedge conv);
        @(negedge conv);
        #10.0;
        check(done === 1'b0, {name, ": DONE before the FINISH cycle was reached"});
      end
    endcase
    pulse_start_ignored(name);
    wait_done(name);
    check_codes(name, 11, 11, 1'b0);
    check_sequence(name);
    check(done_time - start_time > undisturbed - 0.01 && done_time - start_time < undisturbed + 0.01,
          $sformatf("%s: measurement took %0.1f ns, undisturbed %0.1f ns", name, done_time - start_time,
                    undisturbed));
    check_stays_done(name);
  endtask

  task automatic reset_at(input int cycles, input real phase, input string name);
    begin_measurement(1'b0, 0, name);
    if (cycles == 0)
      #(phase - 5.0);
    else begin
      repeat (cycles) @(posedge clk);
      #(phase);
    end
    rst_n = 1'b0;
    #0.1;
    check_reset(name);
    #50.0;
    rst_n = 1'b1;
    activity = 1'b0;
    repeat (40) @(posedge clk);
    check(!activity && done === 1'b0, {name, ": a measurement ran after the reset"});
    measure(1'b0, 0, {name, ", next measurement"});
  endtask

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;
    test = 1'b0;
    ton = 4'd0;
    #20.0;
    check_reset("in the first reset");
    #30.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_sleep("idle after the first reset");

    // both polarities over temperature
    foreach (temperatures[i]) begin
      analog.temp = temperatures[i];
      measure(1'b0, 0, $sformatf("bridge at %0.1f C", temperatures[i]));
    end
    undisturbed = done_time - start_time;
    $display("measurement_ns = %0.1f", undisturbed);

    // codes across the range from an unbalanced bridge, and from the test inputs
    analog.temp = 50.3;
    foreach (mismatches[i]) begin
      analog.ref_mismatch1 = mismatches[i];
      measure(1'b0, 0, $sformatf("bridge with reference 1 off by %0.2f", mismatches[i]));
    end
    analog.ref_mismatch1 = 0.0;
    foreach (range_inputs[i]) begin
      analog.vdiff = range_inputs[i];
      measure(1'b1, 0, $sformatf("test input of %0.4f V", range_inputs[i]));
    end

    // test mode, legs crossed for the second conversion
    foreach (test_inputs[i]) begin
      analog.vdiff = test_inputs[i];
      measure(1'b1, 0, $sformatf("test mode at %0.3f V", test_inputs[i]));
    end
    analog.vdiff = 0.0;

    // on-time, and the track in test mode
    analog.temp = 75.0;
    foreach (trims[i])
      measure(1'b0, trims[i], $sformatf("TON of %0d", trims[i]));
    analog.vdiff = 0.0333;
    foreach (trims[i])
      measure(1'b1, trims[i], $sformatf("test mode, TON of %0d", trims[i]));
    analog.vdiff = 0.0;

    // TEST and TON changed during a measurement
    begin_measurement(1'b0, 0, "TEST raised during the track");
    @(posedge enda_hi);
    repeat (5) @(posedge clk);
    test = 1'b1;
    wait_done("TEST raised during the track");
    check_codes("TEST raised during the track", 11, 11, 1'b0);
    check_sequence("TEST raised during the track");

    analog.vdiff = -0.0777;
    begin_measurement(1'b1, 0, "TEST dropped between the conversions");
    @(negedge conv);
    #10.0;
    test = 1'b0;
    wait_done("TEST dropped between the conversions");
    check_codes("TEST dropped between the conversions", 11, 11, 1'b0);
    check_sequence("TEST dropped between the conversions");

    begin_measurement(1'b0, -3, "TON changed during the track");
    @(posedge enda_hi);
    repeat (3) @(posedge clk);
    ton = 4'd7;
    @(negedge conv);
    ton = 4'b1000;
    wait_done("TON changed during the track");
    check_codes("TON changed during the track", 11, 11, 1'b0);
    check_sequence("TON changed during the track");

    // TEST and TON are taken on the third CLK edge after START
    begin_measurement(1'b0, 0, "TON changed after START");
    #1.0;
    ton = 4'd5;
    expect_trim = 5;
    wait_done("TON changed after START");
    check_codes("TON changed after START", 11, 11, 1'b0);
    check_sequence("TON changed after START");

    analog.vdiff = 0.0444;
    begin_measurement(1'b0, 0, "TEST raised after START");
    #1.0;
    test = 1'b1;
    expect_test = 1'b1;
    wait_done("TEST raised after START");
    check_codes("TEST raised after START", 11, 11, 1'b0);
    check_sequence("TEST raised after START");
    test = 1'b0;

    // START while a measurement runs and in the FINISH cycle is ignored
    measure(1'b0, 0, "reference for START during a measurement");
    undisturbed = done_time - start_time;
    for (int point = 0; point <= 7; point++)
      measure_disturbed(point, $sformatf("START during the measurement, point %0d", point));

    // START from the edge on which DONE rises is taken
    begin_measurement(1'b0, 0, "START just after DONE");
    @(posedge done);
    #0.05;
    analog.temp = 20.0;
    clear_record();
    pulse_start("START just after DONE");
    wait_done("START just after DONE");
    check_codes("START just after DONE", 11, 11, 1'b0);
    check_sequence("START just after DONE");

    // comparator that stops answering: ERR with the bits it had
    analog.temp = 90.0;
    foreach (stops[i]) begin
      measure_hung(stops[i], -1, -1.0, $sformatf("comparator stops after %0d in polarity 1", stops[i]));
      measure_hung(-1, stops[i], -1.0, $sformatf("comparator stops after %0d in polarity 2", stops[i]));
      measure_hung(stops[i], stops[i], -1.0, $sformatf("comparator stops after %0d in both", stops[i]));
      measure(1'b0, 0, $sformatf("after a comparator that stopped after %0d", stops[i]));
    end

    // late RDY after the watchdog
    foreach (lates[i])
      measure_hung(4, 7, lates[i], $sformatf("RDY %0.0f ns after the watchdog", lates[i]));
    measure(1'b0, 0, "after late RDY pulses");

    // two measurements with CLK stopped between them, the first ended by the watchdog
    analog.temp = 35.0;
    measure_hung(3, -1, -1.0, "before CLK stopped");
    for (int again = 0; again < 2; again++) begin
      repeat (2) @(posedge clk);
      clock_running = 1'b0;
      #500.0;
      analog.temp = 60.0 - 30.0 * again;
      clear_record();
      activity = 1'b0;
      start = 1'b1;
      start_time = $realtime;
      #0.1;
      check(done === 1'b0 && err === 1'b0, $sformatf("CLK stopped, START %0d: DONE and ERR fall at once", again));
      #299.9;
      start = 1'b0;
      check(!activity && done === 1'b0, $sformatf("CLK stopped, START %0d: sequence moved without CLK", again));
      clock_running = 1'b1;
      wait_done($sformatf("CLK stopped, START %0d", again));
      check_codes($sformatf("CLK stopped, START %0d", again), 11, 11, 1'b0);
      check_sequence($sformatf("CLK stopped, START %0d", again));
    end

    // a START caught with CLK stopped and cleared by reset before it is taken
    repeat (2) @(posedge clk);
    clock_running = 1'b0;
    #100.0;
    start = 1'b1;
    #100.0;
    start = 1'b0;
    rst_n = 1'b0;
    #0.1;
    check_reset("reset with CLK stopped");
    #50.0;
    rst_n = 1'b1;
    clock_running = 1'b1;
    activity = 1'b0;
    repeat (40) @(posedge clk);
    check(!activity && done === 1'b0, "reset with CLK stopped: the cleared START was taken");

    // RST_N in every state, in both halves of each CLK cycle
    analog.temp = 45.0;
    measure(1'b0, 0, "reference for the resets");
    length = int'($ceil((done_time - start_time) / PERIOD)) + 3;
    for (int cycles = 0; cycles <= length; cycles++) begin
      reset_at(cycles, 10.0, $sformatf("reset %0d CLK after START, CLK high", cycles));
      reset_at(cycles, 40.0, $sformatf("reset %0d CLK after START, CLK low", cycles));
    end

    analog.temp = 25.0;
    measure(1'b0, 0, "last measurement");
    finish_bench();
  end

  initial begin
    #20000000.0;
    check(1'b0, "bench timed out");
    finish_bench();
  end

endmodule
