.subckt cdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ CONV SAMP VDD VSS

* enable buffers
* conv_b feeds 30 nor inputs, conv_p 30 nand inputs and the 2 x 36 um sampling pull-downs, about 0.3 pF, in
* 1.7 ns at ss, 1.62 V, 100 C; the first trial has half a CLK period before the loop starts
xinv_conv_b CONV conv_b VDD VSS cdac_inv wn=1 wp=2
xinv_conv_p conv_b conv_p VDD VSS cdac_inv wn=2 wp=4
xinv_samp_b SAMP samp_b VDD VSS cdac_inv wn=0.42 wp=0.84

* sampling-only segments
* a unit is 1.25 um square (3.92 fF typical, 3.03 low, 4.98 high), and a segment of n units is one device with
* m = mult = n, its top plate (c0) on TOPP or TOPN and its bottom plate (metal 3) on the driven node
* the pull-downs hold the sampling bottoms while the switched units step the top plates: the top's slope through
* the 14 pF of a side lifts PS by R dV/dt, and PS falls back with R times about 2.5 pF. At 12 um, ss, 1.62 V,
* 100 C, the largest step lifted PS by 75 mV and left a 0.45 ns tail, 0.7 ns of loop margin in all; 36 um
* leaves a third of both
xcps TOPP PS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcns TOPN NS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xdps PS conv_p VSS cdac_pulldown wn=36
xdns NS conv_p VSS cdac_pulldown wn=36

* unary segments
* 2 / 7 um: 0.7 / 0.8 kOhm at ss, 1.62 V, 100 C against about 500 fF with the drawn routing, so tau is 0.4 ns
xcpu1 TOPP PU1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu1 TOPN NU1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu1 DAC_U1 PU1 NU1 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu2 TOPP PU2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu2 TOPN NU2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu2 DAC_U2 PU2 NU2 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu3 TOPP PU3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu3 TOPN NU3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu3 DAC_U3 PU3 NU3 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu4 TOPP PU4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu4 TOPN NU4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu4 DAC_U4 PU4 NU4 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu5 TOPP PU5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu5 TOPN NU5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu5 DAC_U5 PU5 NU5 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu6 TOPP PU6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu6 TOPN NU6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu6 DAC_U6 PU6 NU6 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7
xcpu7 TOPP PU7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu7 TOPN NU7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xdu7 DAC_U7 PU7 NU7 conv_p conv_b VDD VSS cdac_pair wn=2 wp=7

* binary segments
* drivers sized for the drawn routing, 45 to 95 fF a net besides the units, so that each settles with a time
* constant below 0.4 ns at ss, 1.62 V, 100 C; with the first estimate of 5 fF a net B2 to B0 had 0.42 um pmos
xcpb5 TOPP PB5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xcnb5 TOPN NB5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xdb5 DAC_B5 PB5 NB5 conv_p conv_b VDD VSS cdac_pair wn=1 wp=4
xcpb4 TOPP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xcnb4 TOPN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xdb4 DAC_B4 PB4 NB4 conv_p conv_b VDD VSS cdac_pair wn=0.6 wp=2.5
xcpb3 TOPP PB3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xcnb3 TOPN NB3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xdb3 DAC_B3 PB3 NB3 conv_p conv_b VDD VSS cdac_pair wn=0.42 wp=1.75
xcpb2 TOPP PB2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xcnb2 TOPN NB2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xdb2 DAC_B2 PB2 NB2 conv_p conv_b VDD VSS cdac_pair wn=0.42 wp=1.5
xcpb1 TOPP PB1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xcnb1 TOPN NB1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xdb1 DAC_B1 PB1 NB1 conv_p conv_b VDD VSS cdac_pair wn=0.42 wp=1.25
xcpb0 TOPP PB0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnb0 TOPN NB0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xdb0 DAC_B0 PB0 NB0 conv_p conv_b VDD VSS cdac_pair wn=0.42 wp=0.84

* last unit
* switched on the p side only, while the n unit samples and goes to VSS
xcpl TOPP PL sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnl TOPN NL sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xdlsb DAC_LSB PL conv_p conv_b VDD VSS cdac_single wn=0.42 wp=0.84
xdnl NL conv_p VSS cdac_pulldown wn=0.42

* half unit
* two units in series on the n side, whose driven end falls from VDD to VSS when the eleventh decision tries it;
* this lowers the n top plate by half a code, as a half unit rising on the p side would
* the middle node joins the two top plates, so it carries no bottom-plate parasitic. It is held at VDD while
* sampling and floats during the conversion, and it only falls, from VDD to about 0.3 VDD at the end, because a
* rising middle node would pass VDD and lose charge through the junction of its reset switch
xcnh_top nh_mid TOPN sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnh_bot nh_mid NH sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xdhalf DAC_HALF NH VDD VSS cdac_inv wn=0.42 wp=0.84
xrnh nh_mid samp_b VDD cdac_reset
xcph_top ph_mid TOPP sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcph_bot ph_mid VDD sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xrph ph_mid samp_b VDD cdac_reset
.ends cdac

* both sides of one segment: p bottom at VDD and n bottom at VSS for D = 1, the reverse for D = 0, floating
* while CONV is low
* D itself crosses the axis from the logic's output buffer, so each side has one local gate of its own before its
* tristate; an inverted D crossing from a minimum inverter (about 50 fF) switched the p side 0.4 ns late
.subckt cdac_pair D PBOT NBOT CONV_P CONV_B VDD VSS wn=1 wp=3
xinv_n D d_n VDD VSS cdac_inv wn=0.42 wp=0.84
xp D PBOT CONV_P CONV_B VDD VSS cdac_tristate wn={wn} wp={wp}
xn d_n NBOT CONV_P CONV_B VDD VSS cdac_tristate wn={wn} wp={wp}
.ends cdac_pair

.subckt cdac_single D BOT CONV_P CONV_B VDD VSS wn=0.42 wp=0.42
xinv_n D d_n VDD VSS cdac_inv wn=0.42 wp=0.84
xinv_p d_n d_p VDD VSS cdac_inv wn=0.42 wp=0.84
xd d_p BOT CONV_P CONV_B VDD VSS cdac_tristate wn={wn} wp={wp}
.ends cdac_single

* the pull-up and pull-down have their own gates, so the output devices are not stacked
.subckt cdac_tristate D BOT CONV_P CONV_B VDD VSS wn=1 wp=3
xnand D CONV_P gate_p VDD VSS cdac_nand
xnor D CONV_B gate_n VDD VSS cdac_nor
xmp BOT gate_p VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn BOT gate_n VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cdac_tristate

.subckt cdac_pulldown BOT EN VSS wn=1
xmn BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cdac_pulldown

* small pmos: only the reset of a 15 fF node, and little junction on the floating node
.subckt cdac_reset NODE EN_B VDD
xmp NODE EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cdac_reset

.subckt cdac_inv A Y VDD VSS wn=0.42 wp=0.84
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cdac_inv

* minimum gates; the series devices are doubled in width
.subckt cdac_nand A B Y VDD VSS
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=0.84
xmnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=0.84 ps=2.26
.ends cdac_nand

.subckt cdac_nor A B Y VDD VSS
xmpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.244 as=0.487 pd=1.68 ps=3.94
xmpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.244 pd=3.94 ps=1.68
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cdac_nor
