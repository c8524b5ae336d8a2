bridge pulse into the sampled dac, switch drop, drive delays, energy and sleep leakage

.model rsensor r(tnom=50 tc1=1.7e-3)

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* logic outputs: 1 kohm and 100 ps edges
* polarity 1 on 0.1 to 1.4 us, polarity 2 on 2.0 to 3.3 us
* tops open 62.5 ns and bottoms 31.25 ns before each bridge pulse ends
vena ena 0 pwl(0 0 100n 0 100.1n {vdd} 1400n {vdd} 1400.1n 0)
venb enb 0 pwl(0 0 2000n 0 2000.1n {vdd} 3300n {vdd} 3300.1n 0)
vstop stop 0 pwl(0 {vdd} 1337.5n {vdd} 1337.6n 0 1450n 0 1450.1n {vdd} 3237.5n {vdd} 3237.6n 0)
vsamp samp 0 pwl(0 {vdd} 1368.75n {vdd} 1368.85n 0 1450n 0 1450.1n {vdd} 3268.75n {vdd} 3268.85n 0)
vlo lo 0 0
rena ena enda_hi 1k
renb enb endb_hi 1k
rstop stop samp_top 1k
rsamp samp samp_i 1k
rtest lo mux_test 1k
rswap lo mux_swap 1k

* bridge, sensor and pads
xbr enda_hi endb_hi sns snsb vn vddd vddb 0 bridge
rsens sns snsb 10k rsensor
cpadp sns 0 300f
cpadn snsb 0 300f

* test inputs idle at mid supply
vvin vin 0 {vdd/2}
rvinp vin vinp 5k
rvinn vin vinn 5k

* mux, sampler and dac
xmux sns vn vinp vinn ap an mux_test mux_swap vdd 0 testmux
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

* replica reference and sensor at dc
vrep rep 0 1
xrep rep 0 0 rutherm_rref
vsrep srep 0 1
rsrep srep 0 10k rsensor

* sleep leakage, both ends low and both ends high, from their own supplies
vddl vddl 0 {vdd}
vddbl vddbl 0 {vdd}
vddh vddh 0 {vdd}
vddbh vddbh 0 {vdd}
* each is driven into its state by a 100 ns pulse of the other state
vlow low 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vhigh high 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd})
rlo1 low lowa 1k
rlo2 low lowb 1k
rhi1 high higha 1k
rhi2 high highb 1k
xbrl lowa lowb snsl snsbl vnl vddl vddbl 0 bridge
rsensl snsl snsbl 10k rsensor
xbrh higha highb snsh snsbh vnh vddh vddbh 0 bridge
rsensh snsh snsbh 10k rsensor

.control
save enda_hi endb_hi sns snsb vn ap an topp topn xbr.enda xbr.xenda.gn xbr.xenda.gp xbr.xendb.gn xbr.xendb.gp
+ vdd vsrep#branch vddb#branch vddd#branch vdd#branch vddl#branch vddbl#branch vddh#branch vddbh#branch vrep#branch
tran 0.1n 3600n 0 0.5n
meas tran vsup find v(vdd) at=10n
let vhalf = vsup/2
meas tran irep avg i(vrep) from=10n to=90n
let rref = -1/irep
meas tran isrep avg i(vsrep) from=10n to=90n
let rsensor = -1/isrep
print rref rsensor

* switch drop, polarity 1 and 2, just before the tops open
meas tran ibr1 avg i(vddb) from=1250n to=1330n
meas tran va1 avg xbr.enda from=1250n to=1330n
meas tran vb1 avg snsb from=1250n to=1330n
meas tran ibr2 avg i(vddb) from=3150n to=3230n
meas tran va2 avg xbr.enda from=3150n to=3230n
meas tran vb2 avg snsb from=3150n to=3230n
let ron_a_high = (vsup - va1)/(-ibr1)
let ron_b_low = vb1/(-ibr1)
let ron_a_low = va2/(-ibr2)
let ron_b_high = (vsup - vb2)/(-ibr2)
print ron_a_high ron_b_low ron_a_low ron_b_high

* bridge output at the sampling instant
meas tran vp1 find sns at=1337n
meas tran vn1 find vn at=1337n
meas tran vap1 find ap at=1337n
meas tran van1 find an at=1337n
let vdiff1_mv = (vp1 - vn1)*1e3
let vsampled1_mv = (vap1 - van1)*1e3
let vfinal1_mv = (va1 - vb1)*(rsensor/(rsensor + rref) - 0.5)*1e3
let settle_error_lsb = (vsampled1_mv - vfinal1_mv)/(vsup*1e3/4096)
print vdiff1_mv vsampled1_mv vfinal1_mv settle_error_lsb

* drive delays, 50 % to 50 %
meas tran t_a_rise trig enda_hi val=$&vhalf rise=1 targ xbr.enda val=$&vhalf rise=1
meas tran t_a_fall trig enda_hi val=$&vhalf fall=1 targ xbr.enda val=$&vhalf fall=1
meas tran t_b_rise trig endb_hi val=$&vhalf rise=1 targ snsb val=$&vhalf rise=1
meas tran t_b_fall trig endb_hi val=$&vhalf fall=1 targ snsb val=$&vhalf fall=1
let t_a_rise_ns = t_a_rise*1e9
let t_a_fall_ns = t_a_fall*1e9
let t_b_rise_ns = t_b_rise*1e9
let t_b_fall_ns = t_b_fall*1e9
print t_a_rise_ns t_a_fall_ns t_b_rise_ns t_b_fall_ns

* break-before-make gaps: one gate crosses mid supply before the other
meas tran t_gn_off when xbr.xenda.gn=$&vhalf fall=1
meas tran t_gp_on when xbr.xenda.gp=$&vhalf fall=1
meas tran t_gp_off when xbr.xenda.gp=$&vhalf rise=1
meas tran t_gn_on when xbr.xenda.gn=$&vhalf rise=1
let bbm_rise_ns = (t_gp_on - t_gn_off)*1e9
let bbm_fall_ns = (t_gn_on - t_gp_off)*1e9
print bbm_rise_ns bbm_fall_ns

* energy of each pulse from the bridge supply
meas tran q1 integ i(vddb) from=50n to=1950n
meas tran q2 integ i(vddb) from=1950n to=3600n
let e1_pj = -q1*vsup*1e12
let e2_pj = -q2*vsup*1e12
let e_ideal_pj = vsup*vsup*1.3e-6/rref*1e12
let energy_ratio_1 = e1_pj/e_ideal_pj
let energy_ratio_2 = e2_pj/e_ideal_pj
meas tran qdrv integ i(vddd) from=50n to=3600n
let e_drive_pj = -qdrv*vsup*1e12
print e1_pj e2_pj e_ideal_pj energy_ratio_1 energy_ratio_2 e_drive_pj

* sleep leakage, 2.8 us after the last edge
meas tran il_b avg i(vddbl) from=3000n to=3600n
meas tran il_d avg i(vddl) from=3000n to=3600n
meas tran ih_b avg i(vddbh) from=3000n to=3600n
meas tran ih_d avg i(vddh) from=3000n to=3600n
let leak_low_nw = -(il_b + il_d)*vsup*1e9
let leak_low_bridge_nw = -il_b*vsup*1e9
let leak_high_nw = -(ih_b + ih_d)*vsup*1e9
let leak_high_bridge_nw = -ih_b*vsup*1e9
print leak_low_nw leak_low_bridge_nw leak_high_nw leak_high_bridge_nw
.endc

.end
