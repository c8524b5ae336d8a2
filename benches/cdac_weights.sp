DAC segment weights from top-plate steps, with the comparator and top-switch loads

vdd VDD 0 {vdd}

* top plates held at the conversion common mode until 20 ns, then floating
vcm cm 0 {0.5625*vdd}
vhold hold 0 pwl(0 1 20n 1 20.1n 0)
shold_p TOPP cm hold 0 hold_switch
shold_n TOPN cm hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e18

* top-plate loads: the comparator's input pair and the sampler's open top switches
ccmp_p TOPP 0 3f
ccmp_n TOPN 0 3f
xtop_p TOPP VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n TOPN VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* controls from logic outputs through 1 kOhm with 0.1 ns edges
* drivers on throughout; the half unit's middle node reset until 10 ns
vconv conv_src 0 {vdd}
vsamp samp_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rconv conv_src CONV 1k
rsamp samp_src SAMP 1k

* each segment in turn: up when its slot starts, down 10 ns later, one slot every 20 ns from 24 ns
.param w=9.9n
vb0 b0_src 0 pulse(0 {vdd} 24n 0.1n 0.1n {w} 1u)
vb1 b1_src 0 pulse(0 {vdd} 44n 0.1n 0.1n {w} 1u)
vb2 b2_src 0 pulse(0 {vdd} 64n 0.1n 0.1n {w} 1u)
vb3 b3_src 0 pulse(0 {vdd} 84n 0.1n 0.1n {w} 1u)
vb4 b4_src 0 pulse(0 {vdd} 104n 0.1n 0.1n {w} 1u)
vlsb lsb_src 0 pulse(0 {vdd} 124n 0.1n 0.1n {w} 1u)
vu1 u1_src 0 pulse(0 {vdd} 144n 0.1n 0.1n {w} 1u)
vu2 u2_src 0 pulse(0 {vdd} 164n 0.1n 0.1n {w} 1u)
vu3 u3_src 0 pulse(0 {vdd} 184n 0.1n 0.1n {w} 1u)
vu4 u4_src 0 pulse(0 {vdd} 204n 0.1n 0.1n {w} 1u)
vu5 u5_src 0 pulse(0 {vdd} 224n 0.1n 0.1n {w} 1u)
vu6 u6_src 0 pulse(0 {vdd} 244n 0.1n 0.1n {w} 1u)
vu7 u7_src 0 pulse(0 {vdd} 264n 0.1n 0.1n {w} 1u)
vb5 b5_src 0 pulse(0 {vdd} 284n 0.1n 0.1n {w} 1u)
vhalf half_src 0 pwl(0 0 304n 0 304.1n {vdd})
rb0 b0_src DAC_B0 1k
rb1 b1_src DAC_B1 1k
rb2 b2_src DAC_B2 1k
rb3 b3_src DAC_B3 1k
rb4 b4_src DAC_B4 1k
rlsb lsb_src DAC_LSB 1k
ru1 u1_src DAC_U1 1k
ru2 u2_src DAC_U2 1k
ru3 u3_src DAC_U3 1k
ru4 u4_src DAC_U4 1k
ru5 u5_src DAC_U5 1k
ru6 u6_src DAC_U6 1k
ru7 u7_src DAC_U7 1k
rb5 b5_src DAC_B5 1k
rhalf half_src DAC_HALF 1k

xdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ CONV SAMP VDD 0 cdac

* a step of a few hundred microvolts is read to a fraction of a percent, so the node tolerance is far below it
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 klu
.save v(topp) v(topn)
.tran 0.1n 314n

.control
run

* each slot's step up and step down, read 0.1 ns before an edge and 9.5 ns after it
* the swing is the up step less the down step, so a slow drift of the floating plates cancels
let diff = v(topp) - v(topn)
let start = 24n
foreach segment b0 b1 b2 b3 b4 lsb u1 u2 u3 u4 u5 u6 u7 b5
  let t1 = start - 0.1n
  let t2 = start + 9.5n
  let t3 = start + 9.9n
  let t4 = start + 19.5n
  meas tran d1 find diff at=$&t1
  meas tran d2 find diff at=$&t2
  meas tran d3 find diff at=$&t3
  meas tran d4 find diff at=$&t4
  meas tran n1 find v(topn) at=$&t1
  meas tran n2 find v(topn) at=$&t2
  meas tran n3 find v(topn) at=$&t3
  meas tran n4 find v(topn) at=$&t4
  let swing_{$segment} = (d2 - d1) - (d4 - d3)
  let swing_n_{$segment} = (n2 - n1) - (n4 - n3)
  let start = start + 20n
end

* the half unit tried once, lowering TOPN
meas tran h1 find v(topn) at=303.9n
meas tran h2 find v(topn) at=313.5n

* one LSB is one unit's step, the mean over the units below the segment: B5 to L (64 units a side) for a unary
* segment, B4 to L (32) for B5, so that each error is that of the carry into the segment
* a pair of n units swings 2 n unit steps, L alone one; a lost step reads as a weight error of 999
let below_b5 = swing_b4 + swing_b3 + swing_b2 + swing_b1 + swing_b0 + swing_lsb
let below_u = swing_b5 + below_b5
let worst = 999
if abs(below_b5) gt 1u
  let worst = 0
  foreach segment u1 u2 u3 u4 u5 u6 u7
    let weight = 127*swing_{$segment}/(2*below_u)
    echo weight_{$segment} = $&weight
    if abs(weight - 64) gt worst
      let worst = abs(weight - 64)
    end
  end
  let weight = 63*swing_b5/(2*below_b5)
  echo weight_b5 = $&weight
  if abs(weight - 32) gt worst
    let worst = abs(weight - 32)
  end

  * the single units against the same scale, and the unary segments against B0 alone
  let unit = below_u/127
  let weight = swing_b0/(2*unit)
  echo weight_b0 = $&weight
  let weight = swing_lsb/unit
  echo weight_l = $&weight
  let against_b0 = 0
  foreach segment u1 u2 u3 u4 u5 u6 u7
    let weight = swing_{$segment}/swing_b0
    if abs(weight - 64) gt against_b0
      let against_b0 = abs(weight - 64)
    end
  end
  echo weight_error_b0_lsb = $&against_b0
  let half = 2*(h2 - h1)/swing_n_b0
  echo half_step = $&half
  let lsb_uv = 1e6*unit
  echo lsb_uv = $&lsb_uv
end
echo weight_error_lsb = $&worst
.endc

.end
