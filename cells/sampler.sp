* bottom-plate sampler of both dac halves
* pmos devices in the gates use l = 0.18 because the 0.15 um pfet_01v8 leaks about 0.1 nA/um at tt, 25 c

.subckt sampler AP AN TOPP TOPN SAMP_TOP SAMP PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2
+ PB1 PB0 PL NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD VSS

* top plate switches on one gate net, so their charge injection is common mode
* hvt so that the open switches do not drain the held tops when hot
* 80 um: 62 ohm at ss, 1.62 v, a 1.2 ns time constant on 20 pF
xtopp TOPP topg VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopn TOPN topg VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top gate drive, input minimum, then a taper of about 4 into 0.3 pF
xt1n top1 SAMP_TOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p top1 SAMP_TOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2n top2 top1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p top2 top1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3n topg top2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3p topg top2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom gate bus, input minimum, then a taper of about 4 into about 1 pF of local gates and wire
xb1n samp1 SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p samp1 SAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n samp2 samp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2p samp2 samp1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3n sb samp2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3p sb samp2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bottom gates, width in proportion to capacitance down to the minimum
* worst case ss, 1.62 v, 0 c, at cap high:
*   s   30/90 um      219 ohm   3.9 ns
*   u   0.7/2.1 um    12.2 kohm 3.9 ns
*   b5  0.42/1.2 um   23 kohm   3.7 ns
*   b4  0.42/0.6 um   41 kohm   3.3 ns
*   b3 to l minimum   59 kohm   2.3 ns and less
* narrow gates are weaker per um, so u, b5 and b4 sit above the plain ratio
* p side
xps AP PS sb VDD VSS sampler_gate wn=6 mn=5 wp=6 mp=15 wi=1 wt=2
xpu1 AP PU1 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu2 AP PU2 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu3 AP PU3 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu4 AP PU4 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu5 AP PU5 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu6 AP PU6 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpu7 AP PU7 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xpb5 AP PB5 sb VDD VSS sampler_gate wn=0.42 wp=1.2
xpb4 AP PB4 sb VDD VSS sampler_gate wn=0.42 wp=0.6
xpb3 AP PB3 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xpb2 AP PB2 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xpb1 AP PB1 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xpb0 AP PB0 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xpl AP PL sb VDD VSS sampler_gate wn=0.42 wp=0.42

* n side
xns AN NS sb VDD VSS sampler_gate wn=6 mn=5 wp=6 mp=15 wi=1 wt=2
xnu1 AN NU1 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu2 AN NU2 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu3 AN NU3 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu4 AN NU4 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu5 AN NU5 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu6 AN NU6 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnu7 AN NU7 sb VDD VSS sampler_gate wn=0.7 wp=2.1
xnb5 AN NB5 sb VDD VSS sampler_gate wn=0.42 wp=1.2
xnb4 AN NB4 sb VDD VSS sampler_gate wn=0.42 wp=0.6
xnb3 AN NB3 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xnb2 AN NB2 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xnb1 AN NB1 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xnb0 AN NB0 sb VDD VSS sampler_gate wn=0.42 wp=0.42
xnl AN NL sb VDD VSS sampler_gate wn=0.42 wp=0.42

.ends sampler

* one bottom-plate transmission gate with its own complementary drive
* the pmos gate follows sb through an always-on gate and the nmos gate through an inverter,
* so both edges leave sb after about one gate delay
* local drive minimum, or 1/2 um inverter and 2 um pass gate for the sampling segment
.subckt sampler_gate A B SB VDD VSS wn=0.42 mn=1 wp=0.42 mp=1 wi=0.42 wt=0.42
xin ng SB VSS VSS sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xip ng SB VDD VDD sky130_fd_pr__pfet_01v8 w={2*wi} l=0.18 ad={0.58*wi} as={0.58*wi} pd={2*(2*wi+0.29)} ps={2*(2*wi+0.29)}
xtn SB VDD pg VSS sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xtp SB VSS pg VDD sky130_fd_pr__pfet_01v8 w={wt} l=0.18 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xsn A ng B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={mn} mult={mn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* the lvt pmos has no model below l = 0.35
xsp A pg B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 m={mp} mult={mp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sampler_gate
