Rutherm sleep: supply current after reset, clock stopped, no measurement
.include $ROOT/benches/rutherm_bench.inc

.param tclk = 1
.param tstart = 1
.param test_level = 0
.param treset = 1
.param tagain = 2
.options interp klu

* test pins tied off to VSS, as in the field
rvinp VINP 0 5k
rvinn VINN 0 5k

.save v(vdd) i(vdd) i(vddb)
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
