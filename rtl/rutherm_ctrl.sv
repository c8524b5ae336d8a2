`timescale 1ns/1ps

module rutherm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic [3:0]  ton,
    input  logic        rdy,
    input  logic        dec,
    output logic        enda_hi,
    output logic        endb_hi,
    output logic        mux_test,
    output logic        mux_swap,
    output logic        samp_top,
    output logic        samp,
    output logic        conv,
    output logic        cmp_en,
    output logic [6:0]  dac_u,
    output logic [5:0]  dac_b,
    output logic        dac_lsb,
    output logic        dac_half,
    output logic [9:0]  d1,
    output logic [9:0]  d2,
    output logic [11:0] diff,
    output logic        done,
    output logic        err
);

  localparam logic [4:0] TRACK_BASE = 5'd20;
  localparam logic [4:0] WATCHDOG = 5'd6;
  localparam logic [6:0] UNARY_START = 7'b0001111;

  typedef enum logic [2:0] {
    IDLE,
    LOAD,
    TRACK,
    SAMPLE,
    CONVERT,
    COPY,
    GAP,
    FINISH
  } state_t;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic       polarity, polarity_next;
  logic       test_next;
  logic       bridge_next;
  logic       request_seen;
  logic       conversion_seen;
  logic       taken;
  logic       watchdog_fired;
  logic [4:0] settings;
  logic       settings_test;
  logic [4:0] track_count;
  logic       busy;
  logic       timed_out;
  logic       loop_request;
  logic       loop_armed;
  logic       samp_late;
  logic       sequencer_hold;

  logic       sequencer_clk;
  logic       settings_clk;
  logic       first_copy_clk;
  logic       second_copy_clk;
  logic       finish_clk;

  logic       request;
  logic       request_clear_n;
  logic [1:0] request_sync;
  logic       done_clear_n;

  logic       sar_done;
  logic [1:0] sar_done_sync;
  logic [3:0]  step;
  logic [2:0]  unary;
  logic [6:0]  trial_u_stored;
  logic [7:0]  trial_fine;
  logic [7:0]  pending;
  logic [10:0] code;
  logic        d1_half;

  function automatic logic [6:0] thermometer(input logic [2:0] level);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (i < level);
  endfunction

  // start request, caught with CLK stopped
  // the request is held clear from the moment it is taken until DONE rises, so that
  // a START during a measurement neither starts another nor clears the coming DONE
  assign request_clear_n = rst_n & ~busy;

  always_ff @(posedge start or negedge request_clear_n)
    if (!request_clear_n)
      request <= 1'b0;
    else
      request <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      request_sync <= 2'b00;
    else
      request_sync <= {request_sync[0], request};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sar_done_sync <= 2'b00;
    else
      sar_done_sync <= {sar_done_sync[0], sar_done};

  // sequencer
  assign request_seen    = request_sync[1];
  assign conversion_seen = sar_done_sync[1];
  assign taken           = state == IDLE && request_seen;
  assign watchdog_fired  = state == CONVERT && !conversion_seen && count == WATCHDOG - 5'd1;
  assign settings_test   = settings[4];
  assign track_count     = TRACK_BASE + {settings[3], settings[3:0]};

  always_comb begin
    state_next    = state;
    count_next    = count;
    polarity_next = polarity;
    test_next     = mux_test;
    case (state)
      IDLE:
        if (request_seen)
          state_next = LOAD;
      LOAD: begin
        state_next = TRACK;
        count_next = track_count;
        test_next  = settings_test;
      end
      TRACK: begin
        count_next = count - 5'd1;
        if (count == 5'd0)
          state_next = SAMPLE;
      end
      SAMPLE: begin
        state_next = CONVERT;
        count_next = 5'd0;
      end
      CONVERT: begin
        count_next = count + 5'd1;
        if (conversion_seen || count == WATCHDOG - 5'd1)
          state_next = COPY;
      end
      COPY: begin
        if (polarity)
          state_next = FINISH;
        else
          state_next = GAP;
        polarity_next = 1'b1;
      end
      GAP: begin
        state_next = TRACK;
        count_next = track_count;
      end
      FINISH: begin
        state_next    = IDLE;
        polarity_next = 1'b0;
        test_next     = 1'b0;
      end
      default: state_next = IDLE;
    endcase
  end

  assign bridge_next = (state_next == TRACK || state_next == SAMPLE) && !test_next;

  // clock gates
  // while the sequencer waits, tracks or converts, only the count moves and its other registers would reload
  // their own values, so their clock is stopped
  assign sequencer_hold = (state == IDLE && !request_seen) ||
                          (state == TRACK && count != 5'd0) ||
                          (state == CONVERT && !conversion_seen && count != WATCHDOG - 5'd1);

  rutherm_clock_gate sequencer_gate (.clk(clk), .enable(!sequencer_hold), .gated(sequencer_clk));
  rutherm_clock_gate settings_gate (.clk(clk), .enable(taken), .gated(settings_clk));
  rutherm_clock_gate first_copy_gate (.clk(clk), .enable(state == COPY && !polarity), .gated(first_copy_clk));
  rutherm_clock_gate second_copy_gate (.clk(clk), .enable(state == COPY && polarity), .gated(second_copy_clk));
  rutherm_clock_gate finish_gate (.clk(clk), .enable(state == FINISH), .gated(finish_clk));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 5'd0;
    else
      count <= count_next;

  always_ff @(posedge sequencer_clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      polarity <= 1'b0;
      mux_test <= 1'b0;
    end else begin
      state    <= state_next;
      polarity <= polarity_next;
      mux_test <= test_next;
    end

  // TEST and TON are sampled once, into this register alone, so that no two flip-flops
  // can take different values of an input that changes on the edge
  always_ff @(posedge settings_clk or negedge rst_n)
    if (!rst_n)
      settings <= 5'd0;
    else
      settings <= {test, ton};

  // measurement flags
  always_ff @(posedge sequencer_clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      if (taken)
        busy <= 1'b1;
      else if (state == FINISH)
        busy <= 1'b0;
      if (taken)
        timed_out <= 1'b0;
      else if (watchdog_fired)
        timed_out <= 1'b1;
    end

  // analog controls, registered so that they never glitch
  always_ff @(posedge sequencer_clk or negedge rst_n)
    if (!rst_n) begin
      enda_hi      <= 1'b0;
      endb_hi      <= 1'b0;
      mux_swap     <= 1'b0;
      samp_top     <= 1'b1;
      conv         <= 1'b0;
      loop_request <= 1'b0;
    end else begin
      enda_hi      <= bridge_next && !polarity_next;
      endb_hi      <= bridge_next && polarity_next;
      mux_swap     <= test_next && polarity_next;
      samp_top     <= state_next == IDLE || state_next == LOAD || state_next == TRACK;
      conv         <= state_next == CONVERT || state_next == COPY;
      loop_request <= state_next == CONVERT;
    end

  // half-cycle steps on the falling edge
  // the gated clock falls only after a rising edge that it passed, and the registers followed here change on no other
  always_ff @(negedge sequencer_clk or negedge rst_n)
    if (!rst_n) begin
      samp_late  <= 1'b1;
      loop_armed <= 1'b0;
    end else begin
      samp_late  <= samp_top;
      loop_armed <= loop_request;
    end

  assign samp   = samp_top | samp_late;
  assign cmp_en = loop_request & loop_armed & ~sar_done;

  // done and err are cleared by the request itself, at the START edge
  assign done_clear_n = rst_n & ~request;

  always_ff @(posedge finish_clk or negedge done_clear_n)
    if (!done_clear_n) begin
      done <= 1'b0;
      err  <= 1'b0;
    end else begin
      done <= 1'b1;
      err  <= timed_out;
    end

  // SAR register, clocked by RDY and held in reset while CONV is low
  // the lower four unary bits start at 1 and are stored inverted, so that every RDY flip-flop
  // resets to 0, because a set flip-flop needs a clock pulse more than twice as wide
  // cmp_en gates the enable and not the clock, to keep one gate between register and DAC
  // a decision that meets the watchdog edge can be taken in part, and err marks that conversion
  always_comb begin
    pending = 8'b0;
    if (step >= 4'd3 && step <= 4'd10)
      pending = 8'b1000_0000 >> (step - 4'd3);
  end

  // next SAR state for either decision, kept apart so that DEC only selects between them at the flip-flops
  (* keep *) logic [22:0] sar_one, sar_zero;

  function automatic logic [22:0] sar_next(input logic decision, input logic [22:0] now, input logic enable,
                                          input logic [7:0] trial_pending);
    logic [3:0] step_n;
    logic [2:0] unary_n;
    logic [6:0] trial_u_n;
    logic [7:0] trial_fine_n;
    logic       sar_done_n;
    {step_n, unary_n, trial_u_n, trial_fine_n, sar_done_n} = now;
    if (enable) begin
      step_n = now[22:19] + 4'd1;
      case (now[22:19])
        4'd0: begin
          unary_n[2] = decision;
          trial_u_n = thermometer({decision, 2'b10}) ^ UNARY_START;
        end
        4'd1: begin
          unary_n[1] = decision;
          trial_u_n = thermometer({now[18], decision, 1'b1}) ^ UNARY_START;
        end
        4'd2: begin
          unary_n[0] = decision;
          trial_u_n = thermometer({now[18:17], decision}) ^ UNARY_START;
          trial_fine_n = 8'b1000_0000;
        end
        default: begin
          trial_fine_n = (now[8:1] & ~trial_pending) | (decision ? trial_pending : 8'b0) | (trial_pending >> 1);
          if (now[22:19] == 4'd10)
            sar_done_n = 1'b1;
        end
      endcase
    end
    return {step_n, unary_n, trial_u_n, trial_fine_n, sar_done_n};
  endfunction

  assign sar_one = sar_next(1'b1, {step, unary, trial_u_stored, trial_fine, sar_done}, cmp_en, pending);
  assign sar_zero = sar_next(1'b0, {step, unary, trial_u_stored, trial_fine, sar_done}, cmp_en, pending);

  always_ff @(posedge rdy or negedge conv)
    if (!conv)
      {step, unary, trial_u_stored, trial_fine, sar_done} <= 23'b0;
    else
      {step, unary, trial_u_stored, trial_fine, sar_done} <= dec ? sar_one : sar_zero;

  // code and half-code bit, undecided bits at 0
  assign code = {unary, trial_fine & ~pending};

  // DAC drivers
  assign dac_u    = {7{conv}} & (trial_u_stored ^ UNARY_START);
  assign dac_b    = {6{conv}} & trial_fine[7:2];
  assign dac_lsb  = conv & trial_fine[1];
  assign dac_half = conv & trial_fine[0];

  // results
  always_ff @(posedge first_copy_clk or negedge rst_n)
    if (!rst_n)
      {d1, d1_half} <= 11'd0;
    else
      {d1, d1_half} <= code;

  always_ff @(posedge second_copy_clk or negedge rst_n)
    if (!rst_n) begin
      d2   <= 10'd0;
      diff <= 12'd0;
    end else begin
      d2   <= code[10:1];
      diff <= {1'b0, d1, d1_half} - {1'b0, code};
    end

endmodule

// the flow and make rtl define RUTHERM_KIT_CLOCK_GATE and get the kit's integrated clock gate. Icarus, d_cosim and
// the tests' reads get its function instead, a latch open while CLK is low and an AND, because they have no cell models
module rutherm_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef RUTHERM_KIT_CLOCK_GATE
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated = clk & enable_latched;
`endif

endmodule
