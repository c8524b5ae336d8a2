sampler opening: top and bottom edges, charge injection on the tops, load on the bridge node

vdd vdd 0 {vdd}

* the injection step is a few mV on a floating node, so tighten the error tolerance
.option reltol=1e-5

* test input through the mux: 100 mV differential at mid supply, 5 kohm per leg
vinp inp 0 {vdd/2+0.05}
vinn inn 0 {vdd/2-0.05}
rinp inp vinp 5k
rinn inn vinn 5k

* logic outputs: 1 kohm and 100 ps edges, tops open at 1 us, bottoms half a 16 MHz clock later
vstop stop 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
vsamp samp 0 pwl(0 {vdd} 1031.25n {vdd} 1031.35n 0)
vhi hi 0 {vdd}
rstop stop samp_top 1k
rsamp samp samp_i 1k
rtest hi mux_test 1k
rswap 0 mux_swap 1k

* bridge side idle at mid supply
vbr br 0 {vdd/2}
rvp br vp 5k
rvn br vn 5k

xmux vp vn vinp vinn ap an mux_test mux_swap vdd 0 testmux
xsmp ap an topp topn samp_top samp_i ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pb5 pb4 pb3 pb2 pb1 pb0 pl ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nb5 nb4 nb3 nb2 nb1 nb0 nl vdd 0 sampler

* dac, 4096 units a side
xcps topp ps sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcpu1 topp pu1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu2 topp pu2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu3 topp pu3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu4 topp pu4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu5 topp pu5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu6 topp pu6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu7 topp pu7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpb5 topp pb5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xcpb4 topp pb4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xcpb3 topp pb3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xcpb2 topp pb2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xcpb1 topp pb1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xcpb0 topp pb0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcpl topp pl sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcns topn ns sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcnu1 topn nu1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu2 topn nu2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu3 topn nu3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu4 topn nu4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu5 topn nu5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu6 topn nu6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu7 topn nu7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnb5 topn nb5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xcnb4 topn nb4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xcnb3 topn nb3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xcnb2 topn nb2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xcnb1 topn nb1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xcnb0 topn nb0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnl topn nl sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1

* comparator inputs
cinp topp 0 20f
cinn topn 0 20f

* load on the bridge node: mux in normal mode, sampler closed, no dac
vacp acp 0 dc {vdd/2} ac 1
vacn acn 0 dc {vdd/2}
rlo 0 lo 1k
xmux2 acp acn acn acn ap2 an2 lo lo vdd 0 testmux
xsmp2 ap2 an2 vdd vdd hi hi qs qu1 qu2 qu3 qu4 qu5 qu6 qu7 qb5 qb4 qb3 qb2 qb1 qb0 ql ms mu1 mu2 mu3 mu4 mu5 mu6 mu7 mb5 mb4 mb3 mb2 mb1 mb0 ml vdd 0 sampler

.control
save vdd samp_top samp_i topp topn ps ns ap an vinp vinn xsmp.topg xsmp.sb xsmp.xps.ng xsmp.xps.pg xsmp.xpb0.ng xsmp.xpb0.pg
+ xsmp.xns.ng xsmp.xns.pg vacp#branch
tran 0.05n 1100n 0 0.2n
meas tran vsup find v(vdd) at=10n
let vhalf = vsup/2

* tops open
meas tran t_top trig v(samp_top) val=$&vhalf fall=1 targ v(xsmp.topg) val=$&vhalf rise=1
let t_top_ns = t_top*1e9

* bottoms open: nmos and pmos gates of the largest and smallest segments
meas tran t_ps_ng trig v(samp_i) val=$&vhalf fall=1 targ v(xsmp.xps.ng) val=$&vhalf fall=1
meas tran t_ps_pg trig v(samp_i) val=$&vhalf fall=1 targ v(xsmp.xps.pg) val=$&vhalf rise=1
meas tran t_pb0_ng trig v(samp_i) val=$&vhalf fall=1 targ v(xsmp.xpb0.ng) val=$&vhalf fall=1
meas tran t_pb0_pg trig v(samp_i) val=$&vhalf fall=1 targ v(xsmp.xpb0.pg) val=$&vhalf rise=1
let t_ps_ng_ns = t_ps_ng*1e9
let t_ps_pg_ns = t_ps_pg*1e9
let t_pb0_ng_ns = t_pb0_ng*1e9
let t_pb0_pg_ns = t_pb0_pg*1e9
let skew_ps_ns = (t_ps_pg - t_ps_ng)*1e9
let skew_pb0_ns = (t_pb0_pg - t_pb0_ng)*1e9
print t_top_ns t_ps_ng_ns t_ps_pg_ns t_pb0_ng_ns t_pb0_pg_ns skew_ps_ns skew_pb0_ns

* charge injection on the tops: change of the voltage across the sampling capacitors
* between just before the tops open and just before the bottoms open
* meas keeps about seven digits, so measure differences rather than subtract results
let held_p = v(topp) - v(ps)
let held_n = v(topn) - v(ns)
let held_d = held_p - held_n
meas tran hp0 find held_p at=999n
meas tran hn0 find held_n at=999n
meas tran hd0 find held_d at=999n
meas tran hp1 find held_p at=1030n
meas tran hn1 find held_n at=1030n
meas tran hd1 find held_d at=1030n
let step_topp_mv = (hp1 - hp0)*1e3
let step_topn_mv = (hn1 - hn0)*1e3
let step_diff_uv = (hd1 - hd0)*1e6
print step_topp_mv step_topn_mv step_diff_uv

* tracked input at the sampling instant
let track = v(ap) - v(an) - v(vinp) + v(vinn)
let input = v(vinp) - v(vinn)
meas tran track_s find track at=999n
meas tran input_s find input at=999n
let input_mv = input_s*1e3
let track_error_uv = track_s*1e6
print input_mv track_error_uv

ac lin 1 1meg 1meg
let c_bridge_node_ff = imag(-i(vacp))/(2*pi*1e6)*1e15
print c_bridge_node_ff
.endc

.end
