Rutherm loop: DAC settling before the next decision, through the mapped logic path
* the SAR's largest step after a decision is two unary segments (U5 and U6), up in the first conversion and down
* in the second; the path from RDY to the DAC is the one that synthesis maps it to

.param lsb = {vdd/4096}
.param tsample = 40n
.param tconvert = 60n
.param tenable = 70n
.param tsecond = 120n

vdd VDD 0 {vdd}

* input through 100 Ohm legs: 259 codes, then 3 codes, so that each step ends 2 codes from its decision level
vinp inp_src 0 pwl(0 {vdd/2+129.5*lsb} {tsecond} {vdd/2+129.5*lsb} {tsecond+1n} {vdd/2+1.5*lsb})
vinn inn_src 0 pwl(0 {vdd/2-129.5*lsb} {tsecond} {vdd/2-129.5*lsb} {tsecond+1n} {vdd/2-1.5*lsb})
rinp inp_src AP 100
rinn inn_src AN 100

* sequencer outputs through 1 kOhm with 0.1 ns edges: tops open, bottoms open, drivers on, loop on, loop off
vsamp_top samp_top_src 0 pwl(0 {vdd} {tsample} {vdd} {tsample+0.1n} 0 {tsecond} 0 {tsecond+0.1n} {vdd}
+ {tsecond+tsample} {vdd} {tsecond+tsample+0.1n} 0)
vsamp samp_src 0 pwl(0 {vdd} {tsample+10n} {vdd} {tsample+10.1n} 0 {tsecond} 0 {tsecond+0.1n} {vdd}
+ {tsecond+tsample+10n} {vdd} {tsecond+tsample+10.1n} 0)
vconv conv_src 0 pwl(0 0 {tconvert} 0 {tconvert+0.1n} {vdd} {tsecond} {vdd} {tsecond+0.1n} 0
+ {tsecond+tconvert} 0 {tsecond+tconvert+0.1n} {vdd})
ven en_src 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd} {tenable+20n} {vdd} {tenable+20.1n} 0
+ {tsecond+tenable} 0 {tsecond+tenable+0.1n} {vdd} {tsecond+tenable+20n} {vdd} {tsecond+tenable+20.1n} 0)
rsamp_top samp_top_src SAMP_TOP 1k
rsamp samp_src SAMP 1k
rconv conv_src CONV 1k
ren en_src CMP_EN 1k

* first trial U1 to U4, the rest of the code low
ru1 conv_src DAC_U1 1k
ru2 conv_src DAC_U2 1k
ru3 conv_src DAC_U3 1k
ru4 conv_src DAC_U4 1k
ru7 DAC_U7 0 1k
rb5 DAC_B5 0 1k
rb4 DAC_B4 0 1k
rb3 DAC_B3 0 1k
rb2 DAC_B2 0 1k
rb1 DAC_B1 0 1k
rb0 DAC_B0 0 1k
rlsb DAC_LSB 0 1k
rhalf DAC_HALF 0 1k

xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD 0 sampler
xcdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ CONV SAMP VDD 0 cdac
xcomparator TOPN TOPP GO DEC rdy_comparator VDD 0 comparator
xloop CMP_EN rdy_comparator GO VDD 0 loopdelay
xready rdy_comparator RDY VDD 0 readybuffer
cw_go GO 0 10f
cw_rdy_comparator rdy_comparator 0 5f
* 15 fF to the logic, and the routed logic's own wire and pins (its SPEF)
cw_rdy RDY 0 23f
cw_dec DEC 0 48f

* mapped path: clock root and leaf, reset flip-flop, and with CONV, output buffer
* the root also drives the other leaf (7.4 fF), and the leaf 11 more flip-flops (1.8 fF each) and 20 fF of wire
* the flip-flops load 1 (first conversion) and 0 (second), and are reset while tracking
vd d_src 0 pwl(0 {vdd} {tsecond} {vdd} {tsecond+0.1n} 0)
vreset reset_src 0 pwl(0 0 {tsample} 0 {tsample+0.1n} {vdd})
rd d_src D 1k
rreset reset_src RESET_B 1k
xroot RDY 0 0 VDD VDD rdy_root sky130_fd_sc_hd__clkbuf_16
croot rdy_root 0 17f
xtree rdy_root 0 0 VDD VDD rdy_tree sky130_fd_sc_hd__clkbuf_16
ctree rdy_tree 0 40f
xflop5 rdy_tree D RESET_B 0 0 VDD VDD q5 sky130_fd_sc_hd__dfrtp_1
xflop6 rdy_tree D RESET_B 0 0 VDD VDD q6 sky130_fd_sc_hd__dfrtp_1
cq5 q5 0 9f
cq6 q6 0 9f
xgate5 q5 CONV 0 0 VDD VDD u5 sky130_fd_sc_hd__and2_1
xgate6 q6 CONV 0 0 VDD VDD u6 sky130_fd_sc_hd__and2_1
xout5 u5 0 0 VDD VDD DAC_U5 sky130_fd_sc_hd__buf_4
xout6 u6 0 0 VDD VDD DAC_U6 sky130_fd_sc_hd__buf_4
cw_u5 DAC_U5 0 20f
cw_u6 DAC_U6 0 20f

.options reltol=1e-4 klu
.save v(vdd) v(cmp_en) v(rdy) v(go) v(dac_u5) v(topp) v(topn)
.tran 0.5n 240n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let vdd = v(vdd)
let en = v(cmp_en)
let rdy = v(rdy)
let go = v(go)
let dac = v(dac_u5)
let top_diff = v(topn)-v(topp)
wrdata loop.dat vdd en rdy go dac top_diff
.endc
.end
