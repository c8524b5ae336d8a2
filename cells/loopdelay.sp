.subckt loopdelay EN RDY GO VDD VSS

* enable input buffer
xep enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready hold
* two long inverters delay the rise of rdy_d, which holds RDY high for 1.0 ns (fast) to 2.2 ns (slow) instead of
* 0.2 to 0.3 ns, because the SAR flip-flops need a 0.47 ns clock pulse at ss_100C_1v60 and the clock tree narrows it
xh1p rdy1 RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh1n rdy1 RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2p rdy_d rdy1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2n rdy_d rdy1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* run = en and not (rdy and rdy_d)
* run falls only once the held ready has risen, and rises as soon as RDY falls
xsp1 sm enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 s RDY sm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 s rdy_d sm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 s enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 s RDY sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 sn rdy_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp sb s VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn sb s VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay stage from dac driver devices
* a two-high stack of 1 um pfets charges 68 mim units (206 to 339 fF), so the delay follows the dac drivers
* over process, supply, temperature and cap corner
xdp1 dm1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 d sb dm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn d sb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=68 mult=68
cwd d VSS 2f

* threshold buffers
* a high threshold narrows the spread over the corners
xt1p db d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n db d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p dt db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n dt db VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* go = run and delayed run
xgbp1 gob s VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbp2 gob dt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbn1 gob s gbm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbn2 gbm dt VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgop GO gob VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgon GO gob VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends loopdelay
