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
    output logic [9:0]  d1,
    output logic [9:0]  d2,
    output logic [10:0] diff,
    output logic        done
);

  localparam logic [4:0] TRACK_BASE = 5'd20;
  localparam logic [4:0] WATCHDOG = 5'd6;

  typedef enum logic [2:0] {
    IDLE,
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
  logic [3:0] trim, trim_next;
  logic       bridge_next;
  logic       request_seen;
  logic       conversion_seen;
  logic [4:0] track_first, track_again;
  logic       acknowledge;
  logic       loop_request;
  logic       loop_armed;
  logic       samp_late;

  logic       request;
  logic       request_clear_n;
  logic [1:0] request_sync;
  logic       done_clear_n;

  logic       sar_done;
  logic [1:0] sar_done_sync;
  logic [3:0] step;
  logic [2:0] unary;
  logic [6:0] trial_u;
  logic [5:0] trial_b;
  logic       trial_lsb;
  logic [5:0] pending;
  logic [9:0] code;

  function automatic logic [6:0] thermometer(input logic [2:0] level);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (i < level);
  endfunction

  // start request, caught with CLK stopped
  assign request_clear_n = rst_n & ~acknowledge;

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
  assign track_first     = TRACK_BASE + {ton[3], ton};
  assign track_again     = TRACK_BASE + {trim[3], trim};

  always_comb begin
    state_next    = state;
    count_next    = count;
    polarity_next = polarity;
    test_next     = mux_test;
    trim_next     = trim;
    case (state)
      IDLE:
        if (request_seen) begin
          state_next = TRACK;
          count_next = track_first;
          test_next  = test;
          trim_next  = ton;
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
        count_next = track_again;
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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      count    <= 5'd0;
      polarity <= 1'b0;
      mux_test <= 1'b0;
      trim     <= 4'd0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      polarity <= polarity_next;
      mux_test <= test_next;
      trim     <= trim_next;
    end

  // the request is cleared when taken, and again before DONE so that the
  // synchroniser is empty by the time CLK may stop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acknowledge <= 1'b0;
    else
      acknowledge <= (state == IDLE && request_seen)
                   || (state == CONVERT && state_next == COPY && polarity);

  // analog controls, registered so that they never glitch
  always_ff @(posedge clk or negedge rst_n)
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
      samp_top     <= state_next == IDLE || state_next == TRACK;
      conv         <= state_next == CONVERT || state_next == COPY;
      loop_request <= state_next == CONVERT;
    end

  // half-cycle steps on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      samp_late  <= 1'b1;
      loop_armed <= 1'b0;
    end else begin
      samp_late  <= samp_top;
      loop_armed <= loop_request;
    end

  assign samp   = samp_top | samp_late;
  assign cmp_en = loop_request & loop_armed & ~sar_done;

  // done is cleared by the request itself, at the START edge
  assign done_clear_n = rst_n & ~request;

  always_ff @(posedge clk or negedge done_clear_n)
    if (!done_clear_n)
      done <= 1'b0;
    else if (state == FINISH)
      done <= 1'b1;

  // SAR register, clocked by RDY and held in reset while CONV is low
  always_comb begin
    pending = 6'b0;
    if (step >= 4'd3 && step <= 4'd8)
      pending = 6'b100000 >> (step - 4'd3);
  end

  always_ff @(posedge rdy or negedge conv)
    if (!conv) begin
      step      <= 4'd0;
      unary     <= 3'b000;
      trial_u   <= 7'b0001111;
      trial_b   <= 6'b0;
      trial_lsb <= 1'b0;
      sar_done  <= 1'b0;
    end else if (!sar_done) begin
      step <= step + 4'd1;
      case (step)
        4'd0: begin
          unary[2] <= dec;
          trial_u  <= thermometer({dec, 2'b10});
        end
        4'd1: begin
          unary[1] <= dec;
          trial_u  <= thermometer({unary[2], dec, 1'b1});
        end
        4'd2: begin
          unary[0] <= dec;
          trial_u  <= thermometer({unary[2:1], dec});
          trial_b  <= 6'b100000;
        end
        4'd9: begin
          trial_lsb <= dec;
          sar_done  <= 1'b1;
        end
        default: begin
          trial_b <= (trial_b & ~pending) | (dec ? pending : 6'b0) | (pending >> 1);
          if (step == 4'd8)
            trial_lsb <= 1'b1;
        end
      endcase
    end

  assign code = {unary, trial_b & ~pending, trial_lsb & sar_done};

  assign dac_u   = conv ? trial_u : 7'b0;
  assign dac_b   = conv ? trial_b : 6'b0;
  assign dac_lsb = conv & trial_lsb;

  // results, loaded only when written
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d1   <= 10'd0;
      d2   <= 10'd0;
      diff <= 11'd0;
    end else if (state == COPY) begin
      if (!polarity) begin
        d1 <= code;
      end else begin
        d2   <= code;
        diff <= {1'b0, d1} - {1'b0, code};
      end
    end

endmodule
