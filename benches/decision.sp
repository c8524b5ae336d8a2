comparator decision time with dac loads and the loop clock

.param vod=1m
* the top plates sit at 0.5645 VDD during the conversion (DAC block runs)
.param vcm={0.5645*vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* top plates held at the common mode until 1 ns
vcm cm0 0 {vcm}
rcm cm0 cm 100
vpre pre 0 pwl(0 0 1n 0 1.1n {vdd})
xprep inp pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren inn pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac arrays, the bottom plates set the overdrive of each window
* window 0 presets dec low, so both judged decisions flip the latch
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
vbotp botp0 0 pwl(0 0 1.5n 0 1.6n {-vod/2} 14.3n {-vod/2} 14.4n {vod/2} 30.3n {vod/2} 30.4n {-vod/2})
vbotn botn0 0 pwl(0 0 1.5n 0 1.6n {vod/2} 14.3n {vod/2} 14.4n {-vod/2} 30.3n {-vod/2} 30.4n {vod/2})
rbotp botp0 botp 10
rbotn botn0 botn 10

* enable from the logic, one window per overdrive
ven en0 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0 15n 0 15.1n {vdd} 30n {vdd} 30.1n 0 31n 0 31.1n {vdd})
ren en0 en 1k

xdelay en rdy_comparator clk vdd vss loopdelay
cclk clk vss 10f
xcmp inp inn clk dec rdy_comparator vdd vss comparator
crdy_comparator rdy_comparator vss 5f
xready rdy_comparator rdy vdd vss readybuffer

* logic inputs and their wires: the routed logic's pins and wire (its SPEF) and 15 fF to the analog blocks
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 46f
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 29f

.save v(clk) v(rdy_comparator) v(rdy) v(dec)
.tran 5p 50n
.csparam vsup={vdd}

.include $ROOT/benches/decision_measure.inc

.end
