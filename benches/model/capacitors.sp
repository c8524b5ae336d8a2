Rutherm model parameters: capacitance on the bridge outputs and of the dac, and the top-plate attenuation
.include $ROOT/benches/sensor.inc

* core blocks as in rutherm_core, bridge off, sampler tracking
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vsamp_top SAMP_TOP 0 {vdd}
vsamp SAMP 0 {vdd}
vlow LOW 0 0

xbridge LOW LOW SNS SNSB VN VDD VDDB 0 bridge
rsensor SNS sensor_low rsensor r={r_sensor_50}
vsensor sensor_low SNSB 0
cpad_sns SNS 0 0.5p
cpad_snsb SNSB 0 0.5p
vtest_mid test_mid 0 {vdd/2}
rvinp test_mid VINP 5k
rvinn test_mid VINN 5k

xmux SNS VN VINP VINN AP AN LOW LOW VDD 0 testmux
xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD 0 sampler
xcdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW SAMP VDD 0 cdac
xcomparator TOPN TOPP LOW DEC RDY VDD 0 comparator
cw_rdy RDY 0 15f
cw_dec DEC 0 15f

* the held tops sit at the conversion's common mode in the operating point only
vcm cm 0 {0.5645*vdd}
rcmp TOPP cm 1g
rcmn TOPN cm 1g

* a second dac with its p bottoms on one node, for its own capacitance
xdac BTOP BTOP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP BOTP
+ BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN BOTN
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW SAMP VDD 0 cdac
vbtop BTOP 0 {vdd}
rbotp BOTP test_mid 1g
rbotn BOTN test_mid 1g

* probes, one driven at a time
iprobe_sns 0 SNS dc 0 ac 0
iprobe_vn 0 VN dc 0 ac 0
iprobe_dac 0 BOTP dc 0 ac 0

.control
let w = 2*pi*1e6
alter @iprobe_sns[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(sns))/w
echo c_sns_f = $&c
alter @iprobe_sns[acmag] = 0
alter @iprobe_vn[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(vn))/w
echo c_vn_f = $&c
alter @iprobe_vn[acmag] = 0
alter @iprobe_dac[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(botp))/w
echo c_dac_f = $&c
alter @iprobe_dac[acmag] = 0

* tops held, bottoms following the bridge output
alter vsamp_top dc = 0
alter @iprobe_sns[acmag] = 1
ac lin 1 1e6 1e6
let attenuation = real(v(topp)/v(ap))
echo attenuation = $&attenuation
.endc
.end
