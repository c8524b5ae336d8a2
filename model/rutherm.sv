`timescale 1ns/1ps

package rutherm_arguments;

  function automatic real real_argument(input string name, input real fallback);
    real value;
    return $value$plusargs({name, "=%f"}, value) ? value : fallback;
  endfunction

  function automatic int integer_argument(input string name, input int fallback);
    int value;
    return $value$plusargs({name, "=%d"}, value) ? value : fallback;
  endfunction

endpackage

module rutherm_analog (
    input  logic       enda_hi,
    input  logic       endb_hi,
    input  logic       mux_test,
    input  logic       mux_swap,
    input  logic       samp_top,
    input  logic       samp,
    input  logic       conv,
    input  logic       cmp_en,
    input  logic [6:0] dac_u,
    input  logic [5:0] dac_b,
    input  logic       dac_lsb,
    input  logic       dac_half,
    output logic       rdy,
    output logic       dec
);

  import rutherm_arguments::*;

  localparam real UNITS = 4096.0;
  localparam real R_TEST = 5.0e3;

  // supply, temperature and test input
  real vdd   = real_argument("vdd", 1.8);
  real temp  = real_argument("temp", 25.0);
  real vdiff = real_argument("vdiff", 0.0);

  // sensor and references at 50 C
  real r_sensor_50   = real_argument("r_sensor_50", 10.0e3);
  real sensor_tc1    = real_argument("sensor_tc1", 1.7e-3);
  real r_ref_50      = real_argument("r_ref_50", 10.0e3);
  real ref_tc1       = real_argument("ref_tc1", 5.53e-4);
  real ref_tc2       = real_argument("ref_tc2", 1.20e-6);
  real ref_mismatch1 = real_argument("ref_mismatch1", 0.0);
  real ref_mismatch2 = real_argument("ref_mismatch2", 0.0);
  real ref_mismatch3 = real_argument("ref_mismatch3", 0.0);
  real r_switch      = real_argument("r_switch", 5.3);

  // sampler and DAC
  real c_dac       = real_argument("c_dac", 16.1e-12);
  real c_p         = real_argument("c_p", 2.0e-12);
  real attenuation = real_argument("attenuation", 0.993);
  real ktc_noise   = real_argument("ktc_noise", 0.0);

  // comparator and loop, times in ns; the offset moves with the top plates' common mode from comparator_cm on
  real comparator_offset   = real_argument("comparator_offset", 0.0);
  real comparator_cm       = real_argument("comparator_cm", 1.016);
  real comparator_cm_slope = real_argument("comparator_cm_slope", 0.0);
  real comparator_noise  = real_argument("comparator_noise", 0.0);
  real t_decide          = real_argument("t_decide", 1.3);
  real t_rdy             = real_argument("t_rdy", 1.4);
  real t_loop            = real_argument("t_loop", 3.5);
  int  seed              = integer_argument("seed", 1);

  // logic bench hooks
  int  stop_after  = integer_argument("stop_after", -1);
  real late_rdy_ns = real_argument("late_rdy_ns", -1.0);

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // resistor laws
  function automatic real sensor_resistance();
    return r_sensor_50 * (1.0 + sensor_tc1 * (temp - 50.0));
  endfunction

  function automatic real reference_resistance(input real mismatch);
    real rise;
    rise = temp - 50.0;
    return r_ref_50 * (1.0 + mismatch) * (1.0 + ref_tc1 * rise + ref_tc2 * rise * rise);
  endfunction

  // bridge outputs, with one switch at each end carrying the current of both arms
  task automatic bridge_outputs(output real sns, output real vn);
    real r1, r2, r3, arm_a, arm_b, supply_a, supply_b, current, end_a, end_b;
    r1 = reference_resistance(ref_mismatch1);
    r2 = reference_resistance(ref_mismatch2);
    r3 = reference_resistance(ref_mismatch3);
    arm_a = r1 + sensor_resistance();
    arm_b = r2 + r3;
    supply_a = enda_hi === 1'b1 ? vdd : 0.0;
    supply_b = endb_hi === 1'b1 ? vdd : 0.0;
    current = (supply_a - supply_b) / (arm_a * arm_b / (arm_a + arm_b) + 2.0 * r_switch);
    end_a = supply_a - current * r_switch;
    end_b = supply_b + current * r_switch;
    sns = end_a + (end_b - end_a) * r1 / arm_a;
    vn = end_a + (end_b - end_a) * r2 / arm_b;
  endtask

  // AP and AN settle towards their source from the level they had when it was connected
  real ap_from = 0.0, an_from = 0.0;
  real ap_to = 0.0, an_to = 0.0;
  real tau = 1.0;
  realtime connected = 0.0;

  function automatic real settled(input real from, input real to);
    return to + (from - to) * $exp(-($realtime - connected) / tau);
  endfunction

  always @(enda_hi, endb_hi, mux_test, mux_swap) begin
    ap_from = settled(ap_from, ap_to);
    an_from = settled(an_from, an_to);
    connected = $realtime;
    if (mux_test === 1'b1) begin
      ap_to = 0.5 * vdd + (mux_swap === 1'b1 ? -0.5 : 0.5) * vdiff;
      an_to = 0.5 * vdd - (mux_swap === 1'b1 ? -0.5 : 0.5) * vdiff;
      tau = R_TEST * (c_p + c_dac) * 1.0e9;
    end else begin
      bridge_outputs(ap_to, an_to);
      tau = 0.5 * reference_resistance(0.0) * (c_p + c_dac) * 1.0e9;
    end
  end

  // charge fixed when the top plates open
  real sampled_p = 0.0, sampled_n = 0.0;
  real t_on = 0.0;
  realtime sampled_at = 0.0, spacing = 0.0;

  always @(negedge samp_top) begin
    t_on = $realtime - connected;
    spacing = $realtime - sampled_at;
    sampled_at = $realtime;
    sampled_p = settled(ap_from, ap_to) + ktc_noise * gaussian();
    sampled_n = settled(an_from, an_to) + ktc_noise * gaussian();
  end

  // top plates, each at VDD over its 4096 sampled units while sampling
  // at a zero trial the n side has its 511 switched units at VDD and the p side none, so the thresholds lie at
  // 2 D + h = 1022 + 8192 (V_AP - V_AN) / VDD. That is the code offset of the design, and D1 - D2 cancels it.
  function automatic real comparator_input();
    real high_p, high_n, top_p, top_n;
    high_p = 64 * $countones(dac_u) + dac_b + dac_lsb;
    high_n = 64 * (7 - $countones(dac_u)) + (63 - dac_b) - 0.5 * dac_half;
    top_p = vdd + attenuation * (vdd * high_p - UNITS * sampled_p) / UNITS;
    top_n = vdd + attenuation * (vdd * high_n - UNITS * sampled_n) / UNITS;
    return top_n - top_p + comparator_offset + comparator_cm_slope * (0.5 * (top_p + top_n) - comparator_cm);
  endfunction

  // comparator, armed by CMP_EN with RDY low; a trial is kept on DEC = 1
  int decisions = 0;

  always @(posedge conv) decisions = 0;

  initial begin
    rdy = 1'b0;
    dec = 1'b0;
    forever begin
      wait (cmp_en === 1'b1 && rdy === 1'b0);
      #(t_loop);
      if (cmp_en === 1'b1 && decisions != stop_after) begin
        #(t_decide);
        if (cmp_en === 1'b1) begin
          dec = comparator_input() + comparator_noise * gaussian() > 0.0;
          decisions++;
          rdy = 1'b1;
          #(t_rdy);
          rdy = 1'b0;
        end
      end else
        wait (cmp_en !== 1'b1);
    end
  end

  // a hung decision that ends after the watchdog, with the value that would set a bit if it were taken
  always @(negedge cmp_en)
    if (late_rdy_ns >= 0.0 && conv === 1'b1 && decisions < 11) begin
      #(late_rdy_ns);
      dec = 1'b1;
      rdy = 1'b1;
      #(t_rdy);
      rdy = 1'b0;
    end

endmodule

module rutherm_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic [3:0]  ton,
    output logic [9:0]  d1,
    output logic [9:0]  d2,
    output logic [11:0] diff,
    output logic        done,
    output logic        err
);

  logic       enda_hi, endb_hi, mux_test, mux_swap;
  logic       samp_top, samp, conv, cmp_en;
  logic [6:0] dac_u;
  logic [5:0] dac_b;
  logic       dac_lsb, dac_half;
  logic       rdy, dec;

  rutherm_ctrl ctrl (.*);
  rutherm_analog analog (.*);

endmodule

module rutherm_driver;

  import rutherm_arguments::*;

  localparam real PERIOD = 62.5;
  localparam int LIMIT = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        test = 1'b0;
  logic [3:0]  ton = 4'd0;
  logic [9:0]  d1, d2;
  logic [11:0] diff;
  logic        done, err;

  rutherm_model model (.*);

  int measurements = integer_argument("measurements", 1);
  int test_mode = integer_argument("test", 0);
  int trim = integer_argument("ton", 0);
  realtime started, finished;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge done) finished = $realtime;

  task automatic show_parameters();
    $display("parameter vdd = %0.17g", model.analog.vdd);
    $display("parameter temp = %0.17g", model.analog.temp);
    $display("parameter test = %0d", test_mode);
    $display("parameter vdiff = %0.17g", model.analog.vdiff);
    $display("parameter ton = %0d", trim);
    $display("parameter r_sensor_50 = %0.17g", model.analog.r_sensor_50);
    $display("parameter sensor_tc1 = %0.17g", model.analog.sensor_tc1);
    $display("parameter r_ref_50 = %0.17g", model.analog.r_ref_50);
    $display("parameter ref_tc1 = %0.17g", model.analog.ref_tc1);
    $display("parameter ref_tc2 = %0.17g", model.analog.ref_tc2);
    $display("parameter ref_mismatch1 = %0.17g", model.analog.ref_mismatch1);
    $display("parameter ref_mismatch2 = %0.17g", model.analog.ref_mismatch2);
    $display("parameter ref_mismatch3 = %0.17g", model.analog.ref_mismatch3);
    $display("parameter r_switch = %0.17g", model.analog.r_switch);
    $display("parameter c_dac = %0.17g", model.analog.c_dac);
    $display("parameter c_p = %0.17g", model.analog.c_p);
    $display("parameter attenuation = %0.17g", model.analog.attenuation);
    $display("parameter comparator_offset = %0.17g", model.analog.comparator_offset);
    $display("parameter comparator_cm = %0.17g", model.analog.comparator_cm);
    $display("parameter comparator_cm_slope = %0.17g", model.analog.comparator_cm_slope);
    $display("parameter comparator_noise = %0.17g", model.analog.comparator_noise);
    $display("parameter ktc_noise = %0.17g", model.analog.ktc_noise);
    $display("parameter seed = %0d", model.analog.seed);
    $display("parameter t_decide = %0.17g", model.analog.t_decide);
    $display("parameter t_rdy = %0.17g", model.analog.t_rdy);
    $display("parameter t_loop = %0.17g", model.analog.t_loop);
    $display("parameter stop_after = %0d", model.analog.stop_after);
    $display("parameter late_rdy_ns = %0.17g", model.analog.late_rdy_ns);
    $display("parameter measurements = %0d", measurements);
  endtask

  initial begin
    if (trim < -8 || trim > 7)
      $fatal(1, "ton = %0d is outside -8 to 7", trim);
    if (measurements < 1)
      $fatal(1, "measurements = %0d", measurements);
    test = test_mode != 0;
    ton = trim[3:0];
    show_parameters();

    #50.0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    for (int index = 1; index <= measurements; index++) begin
      // START between CLK edges
      @(negedge clk);
      #7.0;
      start = 1'b1;
      started = $realtime;
      #1.0;
      if (done !== 1'b0 || err !== 1'b0)
        $fatal(1, "measurement %0d: DONE or ERR did not fall at START", index);

      for (int cycles = 0; done !== 1'b1; cycles++) begin
        if (cycles == LIMIT)
          $fatal(1, "measurement %0d: no DONE within %0d CLK", index, LIMIT);
        @(posedge clk);
        #1.0;
        if (cycles == 4)
          start = 1'b0;
      end

      $display("measurement = %0d", index);
      $display("d1 = %0d", d1);
      $display("d2 = %0d", d2);
      $display("diff = %0d", $signed(diff));
      $display("err = %0d", err);
      $display("t_meas_us = %0.6f", (finished - started) / 1000.0);
      $display("t_spacing_us = %0.6f", model.analog.spacing / 1000.0);
      repeat (2) @(posedge clk);
    end
    $finish(0);
  end

endmodule
