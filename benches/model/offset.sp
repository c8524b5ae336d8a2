Rutherm model parameters: comparator trip point on the sampler and DAC at three common modes
* the top plates float on the dac as in a conversion and the sampler keeps the bottoms on AP and AN, which a servo
* moves against each decision by a step that shrinks to 0.6 of itself every cycle, so the input closes on the trip
* point; each window starts again from a smaller step at a new common mode
.param vcm = {0.5645*vdd}
.param dcm = 25m
.param tcycle = 8n
.param tdecay = {tcycle/ln(1/0.6)}
.param t0 = 20n
.param t1 = {t0+13*tcycle}
.param t2 = {t1+9*tcycle}
.param t3 = {t2+9*tcycle}
* first step of each window, and the farthest that the servo can reach from where it starts
.param step0 = 1m
.param step1 = 0.1m
.param reach0 = {step0/0.4}
.param reach1 = {step1/0.4}
.param high = {0.9*vdd}
.param level0 = {high-vdd+vcm}

vdd VDD 0 {vdd}
vlow LOW 0 0

* tops at VDD until 1 ns, bottoms on AP and AN throughout
vsamp_top SAMP_TOP 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsamp SAMP 0 {vdd}

* AP and AN start high, fall after the tops open so that the tops sit at vcm, and step by dcm up and then down
* in the reset phase before the second and third windows
vlevel level 0 pwl(0 {high} 2n {high} 15n {level0} {t1-2.5n} {level0} {t1-2.1n} {level0+dcm}
+ {t2-2.5n} {level0+dcm} {t2-2.1n} {level0-dcm})
bap ap_source 0 v = v(level)+v(x)/2
ban an_source 0 v = v(level)-v(x)/2
rap ap_source AP 10
ran an_source AN 10

* servo state x, in volts of AP - AN
bservo 0 x i = 1p*(2*v(DEC)/{vdd}-1)*(time < {t0} ? 0 :
+ time < {t1} ? {reach0/tdecay}*exp(-(time-{t0})/{tdecay}) :
+ time < {t2} ? {reach1/tdecay}*exp(-(time-{t1})/{tdecay}) : {reach1/tdecay}*exp(-(time-{t2})/{tdecay}))
cx x 0 1p
rx x 0 1t

xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD 0 sampler
xcdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW SAMP VDD 0 cdac

* clock through a driver like the loop delay's output, 5 ns evaluation and 3 ns reset
vck ck0 0 pulse(0 {vdd} {t0} 100p 100p 4.9n {tcycle})
rck ck0 ck1 1k
xck1p ckb ck1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ckb ck1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p GO ckb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck2n GO ckb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cgo GO 0 10f

xcomparator TOPN TOPP GO DEC RDY VDD 0 comparator

* logic inputs and their wires, DEC with the routed logic's pins and wire
xldp decl DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec DEC 0 46f
xlrp rdyl RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl RDY 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy RDY 0 15f

.options reltol=1e-4
.save v(TOPP) v(TOPN) v(DEC) v(x)
.tran 100p {t3}
.csparam at0 = {t1-tcycle-50p}
.csparam at1 = {t2-tcycle-50p}
.csparam at2 = {t3-tcycle-50p}
.csparam reach_first = {reach0}
.csparam reach_next = {reach1}

.control
run
let vin = v(topn)-v(topp)
let cm = (v(topp)+v(topn))/2

* the input that the last decision of each window saw
meas tran trip_mid find vin at=at0
meas tran cm_mid find cm at=at0
meas tran trip_high find vin at=at1
meas tran cm_high find cm at=at1
meas tran trip_low find vin at=at2
meas tran cm_low find cm at=at2
meas tran x_mid find v(x) at=at0
meas tran x_high find v(x) at=at1
meas tran x_low find v(x) at=at2
echo trip_v = $&trip_mid
echo trip_v = $&trip_high
echo trip_v = $&trip_low
echo cm_v = $&cm_mid
echo cm_v = $&cm_high
echo cm_v = $&cm_low
echo servo_v = $&x_mid
echo servo_v = $&x_high
echo servo_v = $&x_low
echo servo_reach_v = $&reach_first
echo servo_reach_v = $&reach_next
.endc
.end
