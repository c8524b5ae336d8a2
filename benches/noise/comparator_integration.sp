comparator integration after go rises at the conversion common mode, with a charge kick on a pair of its nodes

.param vcm={0.5645*vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* top plates stand still over one integration, so ideal sources hold them
vcm cm 0 {vcm}
vdiff diff 0 $vdiff
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* go through a driver like the loop delay's output
vgo go0 0 pulse(0 {vdd} 1n 100p 100p 4.9n 8n)
rgo go0 go1 1k
xgo1p gob go1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgo1n gob go1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgo2p go gob vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgo2n go gob vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cgo go vss 10f

xcmp inp inn go dec rdy vdd vss comparator

* equal and opposite charges on two nodes of the comparator
ikick_p 0 xcmp.$node_p pulse(0 $current $at $width $width $width 1)
ikick_n xcmp.$node_n 0 pulse(0 $current $at $width $width $width 1)

* logic inputs and their wires
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 46f
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 15f

.save v(go) v(xcmp.intp) v(xcmp.intn) v(xcmp.latp) v(xcmp.latn)
.tran 1p 2.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata integration.dat v(go) v(xcmp.intp) v(xcmp.intn) v(xcmp.latp) v(xcmp.latn)
.endc

.end
