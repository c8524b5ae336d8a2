Rutherm sleep: supply current after reset, clock stopped, no measurement
.include $ROOT/benches/rutherm_bench.inc

.param tclk = 1
.param tstart = 1
.param test_level = 0
.options interp

vtest_mid test_mid 0 {vdd/2}
rvinp test_mid VINP 5k
rvinn test_mid VINN 5k

.tran 1n 3u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vdd = v(vdd)
let i_vdd = -i(vdd)
let i_vddb = -i(vddb)
wrdata sleep.dat vdd i_vdd i_vddb
.endc
.end
