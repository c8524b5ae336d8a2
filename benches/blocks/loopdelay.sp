loopdelay block: delayed rising edge, fast falling edge, comparator clock load

vdd vdd 0 {vdd}
vss vss 0 0

* enable from the logic
ven en0 0 pwl(0 0 2n 0 2.1n {vdd} 44n {vdd} 44.1n 0)
ren en0 en 1k

* ready pulses of 4 ns and 2.5 ns through a driver like the comparator output; the loop delay holds GO high for
* the first 0.7 to 1.9 ns of each, as it holds the comparator's RDY
vrdy r0 0 pwl(0 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 28n 0 28.1n {vdd} 30.5n {vdd} 30.6n 0)
rrdy r0 r1 1k
xr2p rdyb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2n rdyb r1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3p rdy rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3n rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 15f

xdut en rdy go vdd vss loopdelay

* comparator clock input as the load, inputs at the common mode
vcm cm 0 1.0
rinp cm inp 100
rinn cm inn 100
cgo go vss 10f
xcmp inp inn go dec rdyc vdd vss comparator
cdec dec vss 20f
crdyc rdyc vss 20f

.save v(en) v(rdy) v(go)
.tran 5p 50n
.csparam vsup={vdd}

.control
run
let half = vsup/2

* a failed measure prints a negative time
let en_to_go = -1
let rdy_to_go_fall = -1
let rdy_to_go_rise = -1
let short_rdy_to_go_rise = -1
let en_to_go_fall = -1
let go_rise_time = -1
meas tran en_to_go trig v(en) val=half rise=1 targ v(go) val=half rise=1
meas tran rdy_to_go_fall trig v(rdy) val=half rise=1 targ v(go) val=half fall=1
meas tran rdy_to_go_rise trig v(rdy) val=half fall=1 targ v(go) val=half rise=2
meas tran short_rdy_to_go_rise trig v(rdy) val=half fall=2 targ v(go) val=half rise=3
meas tran en_to_go_fall trig v(en) val=half fall=1 targ v(go) val=half fall=3
meas tran go_rise_time trig v(go) val=0.1*vsup rise=2 targ v(go) val=0.9*vsup rise=2

let t1 = en_to_go*1e9
let t2 = rdy_to_go_fall*1e9
let t3 = rdy_to_go_rise*1e9
let t4 = short_rdy_to_go_rise*1e9
let t5 = en_to_go_fall*1e9
let t6 = go_rise_time*1e9
echo t_en_to_go_rise_ns = $&t1
echo t_rdy_to_go_fall_ns = $&t2
echo t_rdy_to_go_rise_ns = $&t3
echo t_short_rdy_to_go_rise_ns = $&t4
echo t_en_to_go_fall_ns = $&t5
echo go_rise_time_ns = $&t6
.endc

.end
