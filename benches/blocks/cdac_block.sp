DAC with its sampler: code steps, the half unit and settling of a unary step

vdd VDD 0 {vdd}

* differential input of 20 codes about mid supply through 5 kOhm legs
.param lsb = {vdd/4096}
vinp inp_src 0 {vdd/2+5*lsb}
vinn inn_src 0 {vdd/2-5*lsb}
rinp inp_src AP 5k
rinn inn_src AN 5k

* controls from logic outputs through 1 kOhm with 0.1 ns edges
* sampling until 1.5 us, tops open at 1.5 us, bottoms at 1.53 us, drivers on at 1.56 us
vsamp_top samp_top_src 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
vsamp samp_src 0 pwl(0 {vdd} 1.53u {vdd} 1.5301u 0)
vconv conv_src 0 pwl(0 0 1.56u 0 1.5601u {vdd})
rsamp_top samp_top_src SAMP_TOP 1k
rsamp samp_src SAMP 1k
rconv conv_src CONV 1k

* first trial (U1 to U4) at 1.56 us, all off at 1.60 us, all on with the lsb at 1.64 us, lsb off at 1.68 us,
* half unit on at 1.72 us
vu14 u14_src 0 pwl(0 0 1.56u 0 1.5601u {vdd} 1.6u {vdd} 1.6001u 0 1.64u 0 1.6401u {vdd})
vu57 u57_src 0 pwl(0 0 1.64u 0 1.6401u {vdd})
vlsb lsb_src 0 pwl(0 0 1.64u 0 1.6401u {vdd} 1.68u {vdd} 1.6801u 0)
ru1 u14_src DAC_U1 1k
ru2 u14_src DAC_U2 1k
ru3 u14_src DAC_U3 1k
ru4 u14_src DAC_U4 1k
ru5 u57_src DAC_U5 1k
ru6 u57_src DAC_U6 1k
ru7 u57_src DAC_U7 1k
rb5 u57_src DAC_B5 1k
rb4 u57_src DAC_B4 1k
rb3 u57_src DAC_B3 1k
rb2 u57_src DAC_B2 1k
rb1 u57_src DAC_B1 1k
rb0 u57_src DAC_B0 1k
rlsb lsb_src DAC_LSB 1k
vhalf half_src 0 pwl(0 0 1.72u 0 1.7201u {vdd})
rhalf half_src DAC_HALF 1k

xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD 0 sampler
xcdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ CONV SAMP VDD 0 cdac

* comparator held in reset, as the load on the top plates
xcmp TOPN TOPP 0 dec rdy VDD 0 comparator

.options reltol=1e-4
.tran 1n 1.76u

.control
run
let ulsb = v(vdd)/4096
let dd = (v(topp)-v(topn))/ulsb
meas tran first find dd at=1.595u
meas tran low find dd at=1.635u
meas tran high find dd at=1.675u
meas tran high_nolsb find dd at=1.715u
meas tran high_half find dd at=1.755u
meas tran common find v(topp) at=1.595u
meas tran supply find v(vdd) at=1.595u

* last time the four-segment step at 1.6 us was more than a quarter code from its final value
let miss = abs(dd-low)
meas tran step_settled when miss=0.25 cross=last from=1.6u to=1.635u

* input is 10 codes, first trial 256 units
let gain = (high-low)/1023
let lsb_step = high-high_nolsb
let half_step = high_half-high_nolsb
let offset_units = first/gain+10-256+255
let settle_ns = (step_settled-1.6u)*1e9
let common_over_vdd = common/supply
echo gain = $&gain
echo lsb_step = $&lsb_step
echo half_step = $&half_step
echo offset_units = $&offset_units
echo settle_ns = $&settle_ns
echo common_over_vdd = $&common_over_vdd
.endc
.end
