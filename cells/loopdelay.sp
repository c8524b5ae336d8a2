.subckt loopdelay EN RDY GO VDD VSS

* enable input buffer
xep enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate for the logic, drives 6 um
xen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate for the logic, drives 6 um

* run = en and not rdy, undelayed
xsp1 sm enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, its edge is delayed anyway
xsp2 s RDY sm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, its edge is delayed anyway
xsn1 s enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first of three gates from rdy to go falling
xsn2 s RDY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first of three gates from rdy to go falling
xbp sb s VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 8 um discharge gate
xbn sb s VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 8 um discharge gate

* delay stage from dac driver devices
* a two-high stack of 1 um pfets charges 56 mim units (170 to 280 fF), so the delay follows
* the dac drivers over process, supply, temperature and cap corner: 5.9 ns at slow, 2.2 ns at fast,
* about 1 ns more than the largest dac step needs at slow with the logic delay added
xdp1 dm1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak charge path, 1 um spreads least over corners
xdp2 d sb dm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak charge path, 1 um spreads least over corners
xdn d sb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties 280 fF within the 0.17 ns rdy pulse at fast
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=56 mult=56 $ sets the delay
cwd d VSS 2f $ wire across the mim units

* threshold buffers
xt1p db d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high threshold, narrows the corner spread
xt1n db d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, narrows the corner spread
xt2p dt db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xt2n dt db VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores a sharp edge

* go = run and delayed run
xgbp1 gob s VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast go fall from run
xgbp2 gob dt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xgbp1
xgbn1 gob s gbm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delayed edge, speed uncritical
xgbn2 gbm dt VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delayed edge, speed uncritical
xgop GO gob VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ comparator clock (about 40 fF) and 10 fF wire
xgon GO gob VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ go falls within 0.18 ns of rdy at slow

.ends loopdelay
