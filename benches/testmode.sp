Rutherm test mode: one double-sided measurement of a differential input, each leg through 5 kOhm
.include $ROOT/benches/rutherm_bench.inc

.param tclk = 62.5n
.param tstart = 150n
.param test_level = 1
.param treset = 1
.param tagain = 2
.options reltol=1e-3 klu

* differential input about mid supply, stepped in with 1 ns edges before START
vtest_p test_p 0 pwl(0 {vdd/2} 20n {vdd/2} 21n {vdd/2+vdiff/2})
vtest_n test_n 0 pwl(0 {vdd/2} 20n {vdd/2} 21n {vdd/2-vdiff/2})
rvinp test_p VINP 5k
rvinn test_n VINN 5k

.save v(vdd) v(start) v(done_bit) v(d1_code) v(d2_code) v(diff_code) v(err_bit) v(test_p) v(test_n)
.tran 0.2n 4.2u 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vdd = v(vdd)
let start = v(start)
let done = v(done_bit)
let vin_p = v(test_p)
let vin_n = v(test_n)
wrdata testmode.dat vdd start done d1_code d2_code diff_code err_bit vin_p vin_n
.endc
.end
