* test input mux ahead of the sampler
* pmos devices in the gates use l = 0.18 because the 0.15 um pfet_01v8 leaks about 0.1 nA/um at tt, 25 c

.subckt testmux VP VN VINP VINN AP AN MUX_TEST MUX_SWAP VDD VSS

* input buffers, minimum so the logic sees about 2 fF
xbtn testb MUX_TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbtp testb MUX_TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbsn swapb MUX_SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbsp swapb MUX_SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* decode, minimum gates driving only the gate drivers
xtn test testb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp test testb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn swap swapb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp swap swapb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstraight test swapb straightb VDD VSS testmux_nand
xcrossed test swap crossedb VDD VSS testmux_nand
xstn straight straightb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstp straight straightb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcrn crossed crossedb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrp crossed crossedb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate drivers, each gate pair one stage from its select
xdbn test bridgen VDD VSS testmux_driver
xdbp testb bridgep VDD VSS testmux_driver
xdsn straightb straightn VDD VSS testmux_driver
xdsp straight straightp VDD VSS testmux_driver
xdcn crossedb crossedn VDD VSS testmux_driver
xdcp crossed crossedp VDD VSS testmux_driver

* bridge legs straight
xgbp VP AP bridgen bridgep VDD VSS testmux_gate
xgbn VN AN bridgen bridgep VDD VSS testmux_gate

* test legs straight
xgsp VINP AP straightn straightp VDD VSS testmux_gate
xgsn VINN AN straightn straightp VDD VSS testmux_gate

* test legs crossed
xgcp VINN AP crossedn crossedp VDD VSS testmux_gate
xgcn VINP AN crossedn crossedp VDD VSS testmux_gate

* test input wires, each reaching both legs
cwvinp VINP VSS 30f
cwvinn VINN VSS 30f

.ends testmux

* nand, minimum with the series pair doubled
.subckt testmux_nand A B Y VDD VSS
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends testmux_nand

* 2/4 um: two switch gates (up to 0.6 pF) in about 1 ns at ss
.subckt testmux_driver A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire Y VSS 10f
.ends testmux_driver

* lvt transmission gate in 6 um fingers
* the worst point is 0.85 to 0.95 v at ss, 1.62 v, 0 c, where both halves are weak
* 30 um and 84 um give 231 ohm there, and p/n = 2.8 needs the least total width
.subckt testmux_gate A B GN GP VDD VSS
xn A GN B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the lvt pmos has no model below l = 0.35
xp A GP B VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=14 mult=14 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends testmux_gate
