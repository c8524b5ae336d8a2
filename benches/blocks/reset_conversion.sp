Rutherm reset in the middle of a conversion, then a whole measurement
.include $ROOT/benches/rutherm_bench.inc

* RST_N is low for 100 ns from 1.8 us, inside the first conversion, and START comes again at 2.1 us
.param tclk = 62.5n
.param tstart = 150n
.param test_level = 0
.param treset = 1.8u
.param tagain = 2.1u
.options reltol=1e-4

vtest_mid test_mid 0 {vdd/2}
rvinp test_mid VINP 5k
rvinn test_mid VINN 5k

.tran 0.2n 6u 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vdd = v(vdd)
let start = v(start)
let rst_n = v(rst_n)
let done = v(done_bit)
let conv = v(conv)
let samp = v(samp)
let i_vdd = -i(vdd)
let i_vddb = -i(vddb)
let ap = v(xcore.ap)
let an = v(xcore.an)
wrdata reset_conversion.dat vdd start rst_n done d1_code d2_code diff_code err_bit conv samp i_vdd i_vddb ap an
.endc
.end
