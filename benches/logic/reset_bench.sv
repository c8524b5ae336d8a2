`timescale 1ns/1ps

module reset_bench;

  `include "harness.svh"

  task automatic unknown_inputs();
    clock_running = 1'b0;
    clk = 1'bx;
    start = 1'bx;
    test = 1'bx;
    ton = 4'bxzxz;
  endtask

  task automatic known_inputs();
    clk = 1'b0;
    start = 1'b0;
    test = 1'b0;
    ton = 4'd0;
    clock_running = 1'b1;
  endtask

  initial begin
    // power-up, every input unknown until RST_N has been low
    unknown_inputs();
    rst_n = 1'bx;
    #5.0;
    rst_n = 1'b0;
    #25.0;
    check_reset("power-up reset with unknown inputs");
    known_inputs();
    #70.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_sleep("idle after the power-up reset");

    analog.temp = 65.0;
    measure(1'b0, 0, "first measurement after power-up");
    analog.vdiff = 0.1;
    measure(1'b1, 0, "test mode after power-up");
    plan_stop = '{2, -1};
    begin_measurement(1'b0, 0, "comparator stopped after power-up");
    wait_done("comparator stopped after power-up");
    check_codes("comparator stopped after power-up", 2, 11, 1'b1);
    plan_stop = '{-1, -1};

    // reset in the conversion, with the inputs unknown while it is held
    begin_measurement(1'b0, 0, "reset in the conversion");
    @(posedge cmp_en);
    #10.0;
    rst_n = 1'b0;
    #1.0;
    unknown_inputs();
    #100.0;
    check_reset("reset in the conversion, inputs unknown");
    known_inputs();
    #10.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_sleep("idle after the reset in the conversion");
    measure(1'b0, 0, "after the reset in the conversion");

    // reset in the track of test mode
    analog.vdiff = -0.12;
    begin_measurement(1'b1, 5, "reset in the test-mode track");
    @(posedge mux_test);
    repeat (5) @(posedge clk);
    rst_n = 1'b0;
    #0.1;
    check_reset("reset in the test-mode track");
    #50.0;
    rst_n = 1'b1;
    measure(1'b1, -2, "test mode after the reset in its track");

    // a START caught with CLK stopped, then reset
    clock_running = 1'b0;
    #100.0;
    start = 1'b1;
    #5.0;
    start = 1'b0;
    rst_n = 1'b0;
    #50.0;
    rst_n = 1'b1;
    clock_running = 1'b1;
    activity = 1'b0;
    repeat (40) @(posedge clk);
    check(!activity && done === 1'b0, "reset with CLK stopped: the cleared START was taken");
    measure(1'b0, 7, "after the reset with CLK stopped");
    finish_bench();
  end

  initial begin
    #1000000.0;
    check(1'b0, "bench timed out");
    finish_bench();
  end

endmodule
