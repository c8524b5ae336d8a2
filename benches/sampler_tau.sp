sampler bottom-plate time constants with the dac loads, tracking

vdd vdd 0 {vdd}

* controls from logic outputs, held high: tops and bottoms closed
vctl ctl 0 {vdd}
rtop ctl samp_top 1k
rsamp ctl samp 1k

* inputs through the test mux limit of 300 ohm, 0.5 ns edges
* 50 mV steps every 80 ns from 0.6 to 1.2 V on ap, the mirror image on an
vap apsrc 0 pwl(0 0.6 20n 0.6 20.5n 0.65 100n 0.65 100.5n 0.7 180n 0.7 180.5n 0.75 260n 0.75 260.5n 0.8
+ 340n 0.8 340.5n 0.85 420n 0.85 420.5n 0.9 500n 0.9 500.5n 0.95 580n 0.95 580.5n 1.0 660n 1.0 660.5n 1.05
+ 740n 1.05 740.5n 1.1 820n 1.1 820.5n 1.15 900n 1.15 900.5n 1.2)
van ansrc 0 pwl(0 1.2 20n 1.2 20.5n 1.15 100n 1.15 100.5n 1.1 180n 1.1 180.5n 1.05 260n 1.05 260.5n 1.0
+ 340n 1.0 340.5n 0.95 420n 0.95 420.5n 0.9 500n 0.9 500.5n 0.85 580n 0.85 580.5n 0.8 660n 0.8 660.5n 0.75
+ 740n 0.75 740.5n 0.7 820n 0.7 820.5n 0.65 900n 0.65 900.5n 0.6)
rap apsrc ap 300
ran ansrc an 300

xsmp ap an topp topn samp_top samp ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pb5 pb4 pb3 pb2 pb1 pb0 pl
+ ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nb5 nb4 nb3 nb2 nb1 nb0 nl vdd 0 sampler

* dac bottom-plate loads, tops on the held top plates
xcps topp ps sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcpu1 topp pu1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu2 topp pu2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu3 topp pu3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu4 topp pu4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu5 topp pu5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu6 topp pu6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpu7 topp pu7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcpb5 topp pb5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xcpb4 topp pb4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xcpb3 topp pb3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xcpb2 topp pb2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xcpb1 topp pb1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xcpb0 topp pb0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcpl topp pl sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcns topn ns sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=3584 mult=3584
xcnu1 topn nu1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu2 topn nu2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu3 topn nu3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu4 topn nu4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu5 topn nu5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu6 topn nu6 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnu7 topn nu7 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=64 mult=64
xcnb5 topn nb5 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=32 mult=32
xcnb4 topn nb4 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=16 mult=16
xcnb3 topn nb3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8 mult=8
xcnb2 topn nb2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4 mult=4
xcnb1 topn nb1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2 mult=2
xcnb0 topn nb0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1
xcnl topn nl sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1 mult=1

.control
save ap an ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pb5 pb4 pb3 pb2 pb1 pb0 pl
+ ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nb5 nb4 nb3 nb2 nb1 nb0 nl
tran 0.1n 980n

* for a first-order segment the area between input and bottom plate over a settled step,
* divided by the step of the bottom plate, is its time constant whatever the source does
* a failed measure leaves the area at 1 V s or the step at zero, so the row fails
let worst = 0
foreach side p n
  foreach segment s u1 u2 u3 u4 u5 u6 u7 b5 b4 b3 b2 b1 b0 l
    let difference = v(a{$side}) - v({$side}{$segment})
    let segment_worst = 0
    let index = 0
    while index < 12
      let start = 20n + 80n*index
      let stop = start + 80n
      let area = 1
      let before = 0
      let after = 0
      meas tran area integ difference from=$&start to=$&stop
      meas tran before find v({$side}{$segment}) at=$&start
      meas tran after find v({$side}{$segment}) at=$&stop
      let tau = 999
      if abs(after - before) gt 1m
        let tau = 1e9*area/(after - before)
      end
      if tau gt segment_worst
        let segment_worst = tau
      end
      let index = index + 1
    end
    echo tau_{$side}{$segment}_ns = $&segment_worst
    if segment_worst gt worst
      let worst = segment_worst
    end
  end
end
echo bottom_tau_ns = $&worst
.endc

.end
