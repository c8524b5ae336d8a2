* whole-circuit testbench: core, logic, supplies and pin drivers
* each deck sets tclk, tstart, test_level and the bridge and test-pin connections, and treset and tagain for
* a reset pulse and a second START (later than the run where unused)
.include $ROOT/cells/rutherm_core.sp
.include $ROOT/benches/rutherm_logic.inc

* supplies, the bridge on a pin of its own so that its energy can be measured
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

* clock, reset, start and test from 100 Ohm to 10 kOhm sources with 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source CLK 100
vrst rst_source 0 pwl(0 0 50n 0 50.5n {vdd} {treset} {vdd} {treset+0.5n} 0 {treset+100n} 0 {treset+100.5n} {vdd})
rrst rst_source RST_N 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+0.5n} {vdd} {tstart+300n} {vdd} {tstart+300.5n} 0
+ {tagain} 0 {tagain+0.5n} {vdd} {tagain+300n} {vdd} {tagain+300.5n} 0)
rstart start_source START 1k
vtest test_source 0 {test_level*vdd}
rtest test_source TEST 10k
rton3 TON3 0 10k
rton2 TON2 0 10k
rton1 TON1 0 10k
rton0 TON0 0 10k

xcore VDD VDDB 0 SNS SNSB VINP VINN
+ ENDA_HI ENDB_HI MUX_TEST MUX_SWAP SAMP_TOP SAMP CONV CMP_EN
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ RDY DEC rutherm_core

* sensor behind its pads
.include $ROOT/benches/sensor.inc
rsensor SNS sensor_low rsensor r={r_sensor_50}
vsensor sensor_low SNSB 0
cpad_sns SNS 0 0.5p
cpad_snsb SNSB 0 0.5p

* charge drawn from each supply, 1 V per nC
bq_vdd 0 q_vdd i=-i(vdd)
cq_vdd q_vdd 0 1n
rq_vdd q_vdd 0 1e15
bq_vddb 0 q_vddb i=-i(vddb)
cq_vddb q_vddb 0 1n
rq_vddb q_vddb 0 1e15
.ic v(q_vdd)=0 v(q_vddb)=0
