comparator alone: decision time at 1 mV overdrive with the loads of the whole circuit

.param vcm={0.5645*vdd} vod=1m

vdd vdd 0 {vdd}
vss vss 0 0

* top plates held at the conversion common mode until 1 ns
vcm cm0 0 {vcm}
rcm cm0 cm 100
vpre pre 0 pwl(0 0 1n 0 1.1n {vdd})
xprep inp pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren inn pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac arrays, stepped while clk is low
* window 0 presets dec low, so both judged decisions flip the latch
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
vbotp botp0 0 pwl(0 0 1.5n 0 1.6n {-vod/2} 8n {-vod/2} 8.1n {vod/2} 16n {vod/2} 16.1n {-vod/2})
vbotn botn0 0 pwl(0 0 1.5n 0 1.6n {vod/2} 8n {vod/2} 8.1n {-vod/2} 16n {-vod/2} 16.1n {vod/2})
rbotp botp0 botp 10
rbotn botn0 botn 10

* clock through a driver like the loop delay's go output, 5 ns evaluation and 3 ns reset
vck ck0 0 pulse(0 {vdd} 2n 100p 100p 4.9n 8n)
rck ck0 ck1 1k
xck1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ckb ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck2n clk ckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cclk clk vss 10f

xcmp inp inn clk dec rdy vdd vss comparator

* logic inputs and their wires: DEC with the routed logic's pins and wire (its SPEF) and 15 fF to the analog blocks
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 46f
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 15f

.save v(clk) v(rdy) v(dec)
.tran 5p 24n
.csparam vsup={vdd}

.control
run
let half = vsup/2
let plus = -1
let minus = -1
let dec_plus = -1
let dec_minus = -1
meas tran plus trig v(clk) val=half rise=1 td=9n targ v(rdy) val=half rise=1 td=9n
meas tran dec_plus find v(dec) when v(rdy)=half rise=1 td=9n
meas tran minus trig v(clk) val=half rise=1 td=17n targ v(rdy) val=half rise=1 td=17n
meas tran dec_minus find v(dec) when v(rdy)=half rise=1 td=17n

* a missing ready edge or a wrong decision reads as 999 ns
let first = 999
let second = 999
if (plus gt 0) and (dec_plus gt 0.9*vsup)
  let first = plus*1e9
end
if (minus gt 0) and (dec_minus gt -0.5) and (dec_minus lt 0.1*vsup)
  let second = minus*1e9
end
echo t_decision_ns = $&first
echo t_decision_ns = $&second
.endc

.end
