* control logic in d_cosim, with its input and output gates
* the co-simulation has no gate delay, so the output delay stands for the mapped path from RDY to a DAC control
* (clock root and leaf, flip-flop, gate, output buffer), which the loop bench measures at 1.8 ns slow, 1.1 ns
* typical and 0.74 ns fast; the input bridge and the output edges make up the rest (the corners differ in supply)
.param tlogic = {vdd < 1.7 ? 1.65n : (vdd > 1.9 ? 0.6n : 0.95n)}

alogic_in [CLK RST_N START TEST TON3 TON2 TON1 TON0 RDY DEC]
+ [l_clk l_rst_n l_start l_test l_ton3 l_ton2 l_ton1 l_ton0 l_rdy l_dec] logic_in
* one threshold and no unknown band: Icarus takes 0 to x and x to 1 as two rising edges, so a band would
* clock the SAR register twice on one RDY
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* outputs in the order of the wrapper's ports, ctl, res and diff, each from its top bit
actrl [l_clk l_rst_n l_start l_test l_ton3 l_ton2 l_ton1 l_ton0 l_rdy l_dec]
+ [l_enda_hi l_endb_hi l_mux_test l_mux_swap l_samp_top l_samp l_conv l_cmp_en l_u7 l_u6 l_u5 l_u4 l_u3 l_u2
+  l_u1 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_lsb l_half
+  l_done l_err l_d2_9 l_d2_8 l_d2_7 l_d2_6 l_d2_5 l_d2_4 l_d2_3 l_d2_2 l_d2_1 l_d2_0 l_d1_9 l_d1_8 l_d1_7
+  l_d1_6 l_d1_5 l_d1_4 l_d1_3 l_d1_2 l_d1_1 l_d1_0
+  l_diff_11 l_diff_10 l_diff_9 l_diff_8 l_diff_7 l_diff_6 l_diff_5 l_diff_4 l_diff_3 l_diff_2 l_diff_1
+  l_diff_0] rutherm_ctrl
.model rutherm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rutherm_cosim"] delay={tlogic}

alogic_out [l_enda_hi l_endb_hi l_mux_test l_mux_swap l_samp_top l_samp l_conv l_cmp_en l_u7 l_u6 l_u5 l_u4
+  l_u3 l_u2 l_u1 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_lsb l_half]
+ [o_enda_hi o_endb_hi o_mux_test o_mux_swap o_samp_top o_samp o_conv o_cmp_en o_u7 o_u6 o_u5 o_u4 o_u3 o_u2
+  o_u1 o_b5 o_b4 o_b3 o_b2 o_b1 o_b0 o_lsb o_half] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output resistance of the driving cells
r_enda_hi o_enda_hi ENDA_HI 1k
r_endb_hi o_endb_hi ENDB_HI 1k
r_mux_test o_mux_test MUX_TEST 1k
r_mux_swap o_mux_swap MUX_SWAP 1k
r_samp_top o_samp_top SAMP_TOP 1k
r_samp o_samp SAMP 1k
r_conv o_conv CONV 1k
r_cmp_en o_cmp_en CMP_EN 1k
r_u7 o_u7 DAC_U7 1k
r_u6 o_u6 DAC_U6 1k
r_u5 o_u5 DAC_U5 1k
r_u4 o_u4 DAC_U4 1k
r_u3 o_u3 DAC_U3 1k
r_u2 o_u2 DAC_U2 1k
r_u1 o_u1 DAC_U1 1k
r_b5 o_b5 DAC_B5 1k
r_b4 o_b4 DAC_B4 1k
r_b3 o_b3 DAC_B3 1k
r_b2 o_b2 DAC_B2 1k
r_b1 o_b1 DAC_B1 1k
r_b0 o_b0 DAC_B0 1k
r_lsb o_lsb DAC_LSB 1k
r_half o_half DAC_HALF 1k

* input pins of the routed logic with their wire (its SPEF): a clkbuf_16 on RDY, two buf_16 on DEC
c_rdy_pin RDY 0 16f
c_dec_pin DEC 0 33f

* results as numbers, for the measurement (1 V a unit, DIFF in half codes)
aresult [l_done l_err l_d2_9 l_d2_8 l_d2_7 l_d2_6 l_d2_5 l_d2_4 l_d2_3 l_d2_2 l_d2_1 l_d2_0 l_d1_9 l_d1_8
+  l_d1_7 l_d1_6 l_d1_5 l_d1_4 l_d1_3 l_d1_2 l_d1_1 l_d1_0 l_diff_11 l_diff_10 l_diff_9 l_diff_8 l_diff_7
+  l_diff_6 l_diff_5 l_diff_4 l_diff_3 l_diff_2 l_diff_1 l_diff_0]
+ [done_bit err_bit d2_9 d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d1_9 d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2
+  d1_1 d1_0 diff_11 diff_10 diff_9 diff_8 diff_7 diff_6 diff_5 diff_4 diff_3 diff_2 diff_1 diff_0] result_bit
.model result_bit dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bd1_code d1_code 0 v = 512*v(d1_9)+256*v(d1_8)+128*v(d1_7)+64*v(d1_6)+32*v(d1_5)+16*v(d1_4)+8*v(d1_3)
+ +4*v(d1_2)+2*v(d1_1)+v(d1_0)
bd2_code d2_code 0 v = 512*v(d2_9)+256*v(d2_8)+128*v(d2_7)+64*v(d2_6)+32*v(d2_5)+16*v(d2_4)+8*v(d2_3)
+ +4*v(d2_2)+2*v(d2_1)+v(d2_0)
bdiff_code diff_code 0 v = -2048*v(diff_11)+1024*v(diff_10)+512*v(diff_9)+256*v(diff_8)+128*v(diff_7)
+ +64*v(diff_6)+32*v(diff_5)+16*v(diff_4)+8*v(diff_3)+4*v(diff_2)+2*v(diff_1)+v(diff_0)

* decisions counted through a toggle, since a RDY pulse is shorter than the record's step
aconst_high [VDD] [l_high] logic_in
aready_count l_high l_rdy NULL NULL l_ready_toggle NULL ready_toggle
.model ready_toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p
aready_out [l_ready_toggle] [ready_toggle] result_bit
