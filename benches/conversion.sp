Rutherm conversion: one double-sided measurement at the corner's temperature
.include $ROOT/benches/rutherm_bench.inc

.param tclk = 62.5n
.param tstart = 150n
.param test_level = 0
.param treset = 1
.param tagain = 2
* klu factors the extracted netlists in half the time of ngspice's default solver
.options reltol=1e-3 klu

* test pins idle at mid supply behind their 5 kOhm legs
vtest_mid test_mid 0 {vdd/2}
rvinp test_mid VINP 5k
rvinn test_mid VINN 5k

* replica reference at 50 uA, for the ideal ratio
irref 0 rref_top 50u
xrref rref_top 0 0 rutherm_rref

* only what the record needs is kept, which takes about a quarter off the run time
.save v(vdd) v(start) v(clk) v(ready_toggle) v(done_bit) v(d1_code) v(d2_code) v(diff_code) v(err_bit)
+ v(sns) v(xcore.vn) v(xcore.xbridge.enda) v(snsb) v(samp_top) v(q_vdd) v(q_vddb) i(vsensor) v(rref_top)
.tran 0.2n 4.2u 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vdd = v(vdd)
let start = v(start)
let clk = v(clk)
let done = v(done_bit)
let vp = v(sns)
let vn = v(xcore.vn)
let end_a = v(xcore.xbridge.enda)
let end_b = v(snsb)
let samp_top = v(samp_top)
let q_vdd = v(q_vdd)*1e-9
let q_vddb = v(q_vddb)*1e-9
let v_sensor = v(sns)-v(snsb)
let i_sensor = i(vsensor)
let v_rref = v(rref_top)
let i_rref = 50e-6+0*v(rref_top)
wrdata conversion.dat vdd start clk ready_toggle done d1_code d2_code diff_code err_bit vp vn end_a end_b samp_top q_vdd q_vddb v_sensor i_sensor v_rref i_rref
.endc
.end
