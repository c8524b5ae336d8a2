* half wheatstone bridge with switched ends

.subckt bridge ENDA_HI ENDB_HI SNS SNSB VN VDD VDDB VSS

* arm a, the sensor is off chip from SNS to SNSB
xref1 enda SNS VSS rutherm_rref

* arm b
xref2 enda VN VSS rutherm_rref
xref3 VN SNSB VSS rutherm_rref

* end drivers
xenda ENDA_HI enda VDD VDDB VSS bridge_end
xendb ENDB_HI SNSB VDD VDDB VSS bridge_end

* wire loads: end a to two references, both sensor pins to their pads, vn to the mux
cwenda enda VSS 30f
cwsnsb SNSB VSS 40f
cwsns SNS VSS 40f
cwvn VN VSS 20f

.ends bridge

* one reference, also the replica that benches measure at dc
.subckt rutherm_rref A B SUB
* 173.13 um: 57.34 ohm/um body at 50 c and a 58.8 ohm head give 10.0 kohm at tt
xres A B SUB sky130_fd_pr__res_high_po w=5.73 l=173.13
.ends rutherm_rref

* complementary switch pair on one end with break-before-make drive
* pmos devices in the gates use l = 0.18 because the 0.15 um pfet_01v8 leaks about 0.1 nA/um at tt, 25 c
.subckt bridge_end HI END VDD VDDB VSS

* input buffer, minimum so the logic sees about 2 fF
xbufn hib HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp hib HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* nmos gate gn = hib and gp
* long nmos stack raises the gp threshold, so the nmos turns on only once the pmos is off
xnan1 nan hib nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnan2 nmid gp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnan3 nan hib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnan4 nan gp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper of about 3 into the nmos switch gate (about 0.3 pF)
xgn1n gn1 nan VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgn1p gn1 nan VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2n gn2 gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgn2p gn2 gn1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgn3n gn gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn3p gn gn2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos gate gp = hib or gn
* long pmos stack lowers the gn threshold, so the pmos turns on only once the nmos is off
xnor1 nor hib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2 nor gn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor3 pmid hib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor4 nor gn pmid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper of about 4 into the pmos switch gate (about 1 pF)
xgp1n gp1 nor VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp1p gp1 nor VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2n gp2 gp1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgp2p gp2 gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgp3n gp gp2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp3p gp gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* end switches in 8 um fingers
* 160 um: 1.1 kohm um at ss, 1.62 v, 100 c gives 7 ohm
xswn END gn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hvt, since a 0.15 um pfet_01v8 of this size would leak 100 nW in sleep at tt, 25 c
* 640 um: 4.95 kohm um at ss, 1.62 v gives 7.7 ohm
xswp END gp VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=80 mult=80 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate wires along the switch rows
cwgn gn VSS 20f
cwgp gp VSS 40f

.ends bridge_end
