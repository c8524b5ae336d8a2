sampling network tracking the bridge, .noise of the charge held on each dac side and of the references

* KLU has no noise analysis
.options sparse

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

* tracking in the first polarity: end a high, bridge legs on, tops and bottoms closed, drivers off, go low
venda ENDA_HI 0 {vdd}
vendb ENDB_HI 0 0
vmux_test MUX_TEST 0 0
vmux_swap MUX_SWAP 0 0
vsamp_top SAMP_TOP 0 {vdd}
vsamp SAMP 0 {vdd}
vconv CONV 0 0
vcode CODE 0 0
vgo GO 0 0

xbridge ENDA_HI ENDB_HI SNS SNSB VN VDD VDDB 0 bridge
xmux SNS VN VINP VINN AP AN MUX_TEST MUX_SWAP VDD 0 testmux
xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD 0 sampler
xdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE CODE
+ CONV SAMP VDD 0 cdac
xcmp TOPN TOPP GO DEC RDY VDD 0 comparator
cw_dec DEC 0 46f
cw_rdy RDY 0 15f

* test pins idle at mid supply behind their 5 kOhm legs
vtest_mid test_mid 0 {vdd/2}
rvinp test_mid VINP 5k
rvinn test_mid VINN 5k

* sensor at 10 kOhm at 50 C, 0.17 %/C, behind its pads
rsensor SNS SNSB rsensor r=10k
.model rsensor r(tnom=50 tc1=1.7e-3)
cpad_sns SNS 0 0.5p
cpad_snsb SNSB 0 0.5p

* replica reference
irref 0 rref_top dc $reference_current ac 1
xrref rref_top 0 0 rutherm_rref

* the units of one side alone, for kT/C
vunits units 0 dc 0 ac 1
xunits units 0 sky130_fd_pr__cap_mim_m3_1 w=$unit_width l=$unit_length m=$units mult=$units

* .noise needs an input source with an ac value, though only the output noise is read here
vgain gain 0 dc 0 ac 1
rgain gain 0 1k

* top plate less the capacitance-weighted bottom plates, the voltage that the held charge keeps
bheld_p held_p 0 v = $held_p
bheld_n held_n 0 v = $held_n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(rref_top) v(SNS) v(VN) v(AP) v(AN) v(TOPP) v(TOPN)

* both sides in one run, since the conversion sees only their difference
noise v(held_p,held_n) vgain dec 10 1k 100g
setplot noise1
wrdata held.dat onoise_spectrum

* references at low frequency, where the dac is open
noise v(rref_top) irref dec 5 1k 10k
setplot noise3
wrdata rref.dat onoise_spectrum
noise v(VN) vgain dec 5 1k 10k
setplot noise5
wrdata bridge_vn.dat onoise_spectrum

ac lin 1 1meg 1meg
let units_f = abs(imag(i(vunits)))/(2*pi*1e6)
print units_f
.endc

.end
