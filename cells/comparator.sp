.subckt comparator INP INN CLK DEC RDY VDD VSS

* input pair and tail
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the current, pair stays near gm/id 10
xinp intp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for 0.8 V common mode at ss, 1.62 V
xinn intn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for 0.8 V common mode at ss, 1.62 V

* integration nodes
* noise: c_int is about 100 fF (mim plus junctions) and gm/id about 10.5 at typical, and the pair
* integrates until intp/intn have fallen about 0.7 V, so vn^2 = 4kT/(gm/id c_int dv) gives 0.15 mV rms,
* about 0.17 mV with the reset kT/C and latch terms referred through the integration gain of 7
xcip intp VSS sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ 86 fF, sized for the noise above
xcin intn VSS sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ 86 fF, sized for the noise above

* regeneration
xnlp latp latn intp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch gain against the 10 fF output node
xnln latn latp intn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch gain against the 10 fF output node
xplp latp latn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing side
xpln latn latp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing side
cwlp latp VSS 1f $ cross-coupled wiring
cwln latn VSS 1f $ cross-coupled wiring

* reset while clk is low
xrip intp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 fF back to vdd well within 1.5 ns
xrin intn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 fF back to vdd well within 1.5 ns
xrlp latp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears decp/decn quickly
xrln latn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears decp/decn quickly
cwck CLK VSS 3f $ clock spine to nine gates

* skewed output inverters
* they switch near 0.45 vdd, below the common-mode dip of the latch outputs (0.94 V worst case),
* so decp and decn never rise together
xdpp decp latp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pull-up lowers the threshold
xdpn decp latp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-down lowers the threshold
xdnp decn latn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pull-up lowers the threshold
xdnn decn latn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-down lowers the threshold

* decision latch, q high once inp has won
xsp qb decp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the keeper pull-up 4 to 1
xsn q decn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the keeper pull-up 4 to 1
xkqp q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, also flips the second node
xkqn q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper
xkbp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, also flips the second node
xkbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper

* output buffers, decb matches dec inside the cell
xb1p q1 q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
xb1n q1 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch
xb2p DEC q1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 20 fF of logic input and wire
xb2n DEC q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 20 fF of logic input and wire
xb3p qb1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xb1p
xb3n qb1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of xb1n
xb4p decb qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xb2p
xb4n decb qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xb2n

* ready detector, rdyb = not(clk and (decp and dec or decn and decb))
* rdy waits for the output dec itself to agree with the winning side, so dec has settled two
* gates before rdy rises, and clk low clears rdy without waiting for the latch reset
xgn gm CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared foot, wider than the branches
xan1 rdyb decp am1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series to 7 fF
xan2 am1 DEC gm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series to 7 fF
xan3 rdyb decn am2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series to 7 fF
xan4 am2 decb gm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series to 7 fF
xgp rdyb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset path, 0.16 ns clk to rdy at slow

* the pull-up is split into two stacks of opposite order, so decp and decn see the same load;
* a single stack left a 2.5 uV offset
xap1 ap1 decp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap2 ap1 DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap3 rdyb decn ap1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap4 rdyb decb ap1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap5 ap2 decn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap6 ap2 decb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap7 rdyb decp ap2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair
xap8 rdyb DEC ap2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of each pull-up pair

* ready output
xrp RDY rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic input, wire and loopdelay, about 30 fF
xrn RDY rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall restarts the loop delay

.ends comparator
