* ready buffer to the logic
* the two inverters delay RDY to the SAR register by about 0.5 ns (fast) to 1.0 ns (slow), so that DEC settles ahead
* of the register's clock by more than the mapped path from DEC to its flip-flops
.subckt readybuffer IN OUT VDD VSS
xi1p mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.84 ps=3.84
xi2n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwmid mid VSS 2f
.ends readybuffer
