* control logic in d_cosim, with its input and output gates
* the co-simulation has no gate delay, so the bridges and the output delay stand for the synthesised paths:
* 0.3 ns typical, 0.7 ns slow, 0.2 ns fast (the corners differ in supply)
.param tlogic = {vdd < 1.7 ? 0.7n : (vdd > 1.9 ? 0.2n : 0.3n)}

alogic_in [CLK RST_N START TEST TON3 TON2 TON1 TON0 RDY DEC]
+ [l_clk l_rst_n l_start l_test l_ton3 l_ton2 l_ton1 l_ton0 l_rdy l_dec] logic_in
* one threshold and no unknown band: Icarus takes 0 to x and x to 1 as two rising edges, so a band would
* clock the SAR register twice on one RDY
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

actrl [l_clk l_rst_n l_start l_test l_ton3 l_ton2 l_ton1 l_ton0 l_rdy l_dec]
+ [l_enda_hi l_endb_hi l_mux_test l_mux_swap l_samp_top l_samp l_conv l_cmp_en
+  l_u7 l_u6 l_u5 l_u4 l_u3 l_u2 l_u1 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_lsb
+  l_done l_x10 l_x9 l_x8 l_x7 l_x6 l_x5 l_x4 l_x3 l_x2 l_x1 l_x0
+  l_e9 l_e8 l_e7 l_e6 l_e5 l_e4 l_e3 l_e2 l_e1 l_e0 l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0] rutherm_ctrl
.model rutherm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rutherm_cosim"] delay={tlogic}

alogic_out [l_enda_hi l_endb_hi l_mux_test l_mux_swap l_samp_top l_samp l_conv l_cmp_en
+  l_u7 l_u6 l_u5 l_u4 l_u3 l_u2 l_u1 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_lsb]
+ [o_enda_hi o_endb_hi o_mux_test o_mux_swap o_samp_top o_samp o_conv o_cmp_en
+  o_u7 o_u6 o_u5 o_u4 o_u3 o_u2 o_u1 o_b5 o_b4 o_b3 o_b2 o_b1 o_b0 o_lsb] logic_out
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

* input pins of the logic
c_rdy_pin RDY 0 2f
c_dec_pin DEC 0 2f

* results as numbers, for the measurement (1 V a bit)
aresult [l_done l_x10 l_x9 l_x8 l_x7 l_x6 l_x5 l_x4 l_x3 l_x2 l_x1 l_x0
+  l_e9 l_e8 l_e7 l_e6 l_e5 l_e4 l_e3 l_e2 l_e1 l_e0 l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0]
+ [done_bit x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] result_bit
.model result_bit dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcode1 code1 0 v = 512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
bcode2 code2 0 v = 512*v(e9)+256*v(e8)+128*v(e7)+64*v(e6)+32*v(e5)+16*v(e4)+8*v(e3)+4*v(e2)+2*v(e1)+v(e0)
bcodediff codediff 0 v = -1024*v(x10)+512*v(x9)+256*v(x8)+128*v(x7)+64*v(x6)+32*v(x5)+16*v(x4)+8*v(x3)
+ +4*v(x2)+2*v(x1)+v(x0)

* decisions counted through a toggle, since a RDY pulse is shorter than the record's step
aconst_high [VDD] [l_high] logic_in
aready_count l_high l_rdy NULL NULL l_ready_toggle NULL ready_toggle
.model ready_toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p
aready_out [l_ready_toggle] [ready_toggle] result_bit
