comparator block: overdrive, common mode, reset and dec-before-rdy margin

.param vcm=1.0

vdd vdd 0 {vdd}
vss vss 0 0

* top plates held at the common mode until 1 ns
vcm cm0 0 {vcm}
rcm cm0 cm 100
vpre pre 0 pwl(0 0 1n 0 1.1n {vdd})
xprep inp pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren inn pre cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac arrays, overdrive -1 1 -1 0.1 -0.1 10 -0.1 -10 0.1 mV, changed while clk is low
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4096 mult=4096
vbotp botp0 0 pwl(0 0 1.5n 0 1.6n -0.5m 5.5n -0.5m 5.6n 0.5m 10.5n 0.5m 10.6n -0.5m 15.5n -0.5m
+ 15.6n 0.05m 20.5n 0.05m 20.6n -0.05m 25.5n -0.05m 25.6n 5m 30.5n 5m 30.6n -0.05m 35.5n -0.05m
+ 35.6n -5m 40.5n -5m 40.6n 0.05m)
vbotn botn0 0 pwl(0 0 1.5n 0 1.6n 0.5m 5.5n 0.5m 5.6n -0.5m 10.5n -0.5m 10.6n 0.5m 15.5n 0.5m
+ 15.6n -0.05m 20.5n -0.05m 20.6n 0.05m 25.5n 0.05m 25.6n -5m 30.5n -5m 30.6n 0.05m 35.5n 0.05m
+ 35.6n 5m 40.5n 5m 40.6n -0.05m)
rbotp botp0 botp 5
rbotn botn0 botn 5

* clock through a driver like the loopdelay output, 3.3 ns evaluation and 1.5 ns reset
vck ck0 0 pulse(0 {vdd} 2n 100p 100p 3.3n 5n)
rck ck0 ck1 1k
xck1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ckb ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xck2n clk ckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cclk clk vss 10f

xcmp inp inn clk dec rdy vdd vss comparator

* logic inputs, wires and the loopdelay input on rdy
xldp decl dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn decl dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cdec dec vss 15f
xlrp rdyl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rdyl rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
crdy rdy vss 20f

* reference gate delay, fanout-of-one inverters
xg1p g1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n g1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg2p g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg3p g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n g3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(clk) v(rdy) v(dec) v(g1) v(g2) v(xcmp.decp) v(xcmp.decn) v(xcmp.latp) v(xcmp.latn)
.tran 5p 47n
.csparam vsup={vdd}

.control
compose overdrive values (-1) 1 (-1) 0.1 (-0.1) 10 (-0.1) (-10) 0.1
foreach common 0.8 1.0 1.2
  alterparam vcm = $common
  reset
  run
  let half = vsup/2
  let high = 0.9*vsup
  let low = 0.1*vsup
  let worst_1mv = 0
  let worst_small = 0
  let worst_reset = 0
  let least_margin = 1
  let errors = 0
  let missing = 0
  let gate_delay = -1
  meas tran gate_delay trig v(g1) val=half fall=1 targ v(g2) val=half rise=1

  * cycle 0 presets dec, every later cycle is judged
  let k = 1
  while k lt length(overdrive)
    let start = 1.5n + k*5n
    let tdec = -1
    let trst = -1
    let dat = -1
    let tset = -1
    let trdy = -1
    meas tran tdec trig v(clk) val=half rise=1 td=start targ v(rdy) val=half rise=1 td=start
    meas tran trst trig v(clk) val=half fall=1 td=start targ v(rdy) val=half fall=1 td=start
    meas tran dat find v(dec) when v(rdy)=half rise=1 td=start
    meas tran trdy when v(rdy)=half rise=1 td=start
    if (tdec lt 0) or (trst lt 0)
      let missing = missing + 1
    end
    if (abs(overdrive[k]) lt 1) and (tdec gt worst_small)
      let worst_small = tdec
    end
    if (abs(overdrive[k]) eq 1) and (tdec gt worst_1mv)
      let worst_1mv = tdec
    end
    if trst gt worst_reset
      let worst_reset = trst
    end

    * wrong sign, and margin from dec settled to rdy on every flip
    if overdrive[k] gt 0
      if dat lt high
        let errors = errors + 1
      end
      if overdrive[k-1] lt 0
        meas tran tset when v(dec)=high rise=1 td=start
      end
    else
      if dat gt low
        let errors = errors + 1
      end
      if overdrive[k-1] gt 0
        meas tran tset when v(dec)=low fall=1 td=start
      end
    end
    if (tset gt 0) and (trdy gt 0) and (trdy - tset lt least_margin)
      let least_margin = trdy - tset
    end
    let k = k + 1
  end

  * decp and decn must never be high together, the losing latch output must stay above their threshold
  let both = (v(xcmp.decp) + v(xcmp.decn) - abs(v(xcmp.decp) - v(xcmp.decn)))/2
  let both_high = vecmax(both)
  let loser = (v(xcmp.latp) + v(xcmp.latn) + abs(v(xcmp.latp) - v(xcmp.latn)))/2
  let loser_low = vecmin(loser)
  let vcm_v = $common
  let t1 = worst_1mv*1e9
  let t2 = worst_small*1e9
  let t3 = worst_reset*1e9
  let t4 = least_margin*1e9
  let t5 = gate_delay*1e9
  echo vcm_v = $&vcm_v
  echo t_decision_1mv_ns = $&t1
  echo t_decision_0p1mv_ns = $&t2
  echo t_reset_ns = $&t3
  echo dec_margin_ns = $&t4
  echo gate_delay_ns = $&t5
  echo wrong_decisions = $&errors
  echo missing_decisions = $&missing
  echo both_sides_high_v = $&both_high
  echo loser_lowest_v = $&loser_low
end
.endc

.end
