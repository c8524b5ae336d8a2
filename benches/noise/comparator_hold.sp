comparator held at its decision point, .noise from the differential input to the integration nodes

* KLU has no noise analysis
.options sparse
.param vcm={0.5645*vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* differential input at the conversion common mode
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

vgo go 0 {vdd}
xcmp inp inn go dec rdy vdd vss comparator

* logic inputs and their wires
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 46f
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 15f

* the integration and latch nodes would run to the rails at dc, so sources hold them at their levels of the
* decision point through 1 H, which is open above about 1 MHz against the 0.1 pF of each node
vhold_intp hold_intp 0 $integration_level
lhold_intp hold_intp xcmp.intp 1
vhold_intn hold_intn 0 $integration_level
lhold_intn hold_intn xcmp.intn 1
vhold_latp hold_latp 0 $latch_level
lhold_latp hold_latp xcmp.latp 1
vhold_latn hold_latn 0 $latch_level
lhold_latn hold_latn xcmp.latn 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print i(vhold_intp) i(vhold_intn) i(vhold_latp) i(vhold_latn) $pair_probes

* spectrum, then the shares of the white band
noise v(xcmp.intp,xcmp.intn) vdiff dec 20 1k 100g
setplot noise1
wrdata comparator_noise.dat inoise_spectrum onoise_spectrum
noise v(xcmp.intp,xcmp.intn) vdiff dec 4 100meg 1g 1
setplot noise4
print all

ac dec 20 1meg 10g
let gain_real = real(v(xcmp.intp)-v(xcmp.intn))
let gain_imag = imag(v(xcmp.intp)-v(xcmp.intn))
wrdata comparator_gain.dat gain_real gain_imag
.endc

.end
