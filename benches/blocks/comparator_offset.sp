comparator offset: a slow input ramp up and down through the loop-clocked comparator

.param vramp = 40m
* the top plates sit at 0.5645 VDD during the conversion
.param vcm = {0.5645*vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* top plates held at the common mode until 1 ns
vcm cm0 0 {vcm}
rcm cm0 cm 100
vpre pre 0 pwl(0 0 1n 0 1.1n {vdd})
xprep inp pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren inn pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac arrays, their bottoms ramp the input from -vramp/2 to +vramp/2 and back over 2.4 us
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
vbotp botp0 0 pwl(0 0 1.5n 0 1.6n {-vramp/2} 50n {-vramp/2} 1.25u {vramp/2} 1.3u {vramp/2} 2.5u {-vramp/2})
vbotn botn0 0 pwl(0 0 1.5n 0 1.6n {vramp/2} 50n {vramp/2} 1.25u {-vramp/2} 1.3u {-vramp/2} 2.5u {vramp/2})
rbotp botp0 botp 10
rbotn botn0 botn 10

* loop enabled from 20 ns on
ven en0 0 pwl(0 0 20n 0 20.1n {vdd})
ren en0 en 1k
xdelay en rdy clk vdd vss loopdelay
cclk clk vss 10f
xcmp inp inn clk dec rdy vdd vss comparator
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 15f
crdy rdy vss 15f

.save v(inp) v(inn) v(dec) v(rdy)
.tran 20p 2.5u
.csparam vsup={vdd}

.control
run
let half = vsup/2
let vin = v(inp)-v(inn)

* the trip point lies between the first decision for inp on the way up and the first for inn on the way down
let t_up = -1
let t_down = -1
meas tran t_up when v(dec)=half rise=1 td=60n
meas tran t_down when v(dec)=half fall=1 td=1.3u
let offset = 999
if (t_up gt 0) and (t_down gt 0)
  meas tran v_up find vin at=t_up
  meas tran v_down find vin at=t_down
  let offset = 1e3*(v_up+v_down)/2
end
echo offset_mv = $&offset
.endc
.end
