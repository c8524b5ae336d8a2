`timescale 1ns/1ps

// d_cosim keeps one 32-bit word per port, so the logic is reached through
// one input vector and three output vectors of at most 32 bits
module rutherm_cosim (
    input  logic [9:0]  in_bus,
    output logic [22:0] ctl,
    output logic [21:0] res,
    output logic [11:0] diff
);

  logic        enda_hi, endb_hi, mux_test, mux_swap;
  logic        samp_top, samp, conv, cmp_en;
  logic [6:0]  dac_u;
  logic [5:0]  dac_b;
  logic        dac_lsb, dac_half;
  logic [9:0]  d1, d2;
  logic        done, err;

  rutherm_ctrl ctrl (
      .clk     (in_bus[9]),
      .rst_n   (in_bus[8]),
      .start   (in_bus[7]),
      .test    (in_bus[6]),
      .ton     (in_bus[5:2]),
      .rdy     (in_bus[1]),
      .dec     (in_bus[0]),
      .enda_hi (enda_hi),
      .endb_hi (endb_hi),
      .mux_test(mux_test),
      .mux_swap(mux_swap),
      .samp_top(samp_top),
      .samp    (samp),
      .conv    (conv),
      .cmp_en  (cmp_en),
      .dac_u   (dac_u),
      .dac_b   (dac_b),
      .dac_lsb (dac_lsb),
      .dac_half(dac_half),
      .d1      (d1),
      .d2      (d2),
      .diff    (diff),
      .done    (done),
      .err     (err)
  );

  assign ctl = {enda_hi, endb_hi, mux_test, mux_swap, samp_top, samp, conv, cmp_en,
               dac_u, dac_b, dac_lsb, dac_half};
  assign res = {done, err, d2, d1};

endmodule
