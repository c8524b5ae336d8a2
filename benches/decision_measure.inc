* decision time at the comparator, and DEC-to-RDY margin at the logic, of the two judged decisions (after 15 ns
* and after 31 ns)
.control
run
let half = vsup/2
let clk_to_rdy_plus = -1
let clk_to_rdy_minus = -1
let dec_plus = -1
let dec_minus = -1
meas tran clk_to_rdy_plus trig v(clk) val=half rise=1 td=15n targ v(rdy_comparator) val=half rise=1 td=15n
meas tran dec_plus find v(dec) when v(rdy)=half rise=1 td=15n
meas tran clk_to_rdy_minus trig v(clk) val=half rise=1 td=31n targ v(rdy_comparator) val=half rise=1 td=31n
meas tran dec_minus find v(dec) when v(rdy)=half rise=1 td=31n

* dec must settle before rdy rises, because the logic samples dec on that edge
let dec_edge_plus = -1
let rdy_edge_plus = -1
let dec_edge_minus = -1
let rdy_edge_minus = -1
meas tran dec_edge_plus when v(dec)=half rise=1 td=15n
meas tran rdy_edge_plus when v(rdy)=half rise=1 td=15n
meas tran dec_edge_minus when v(dec)=half fall=1 td=31n
meas tran rdy_edge_minus when v(rdy)=half rise=1 td=31n

* ready pulse width and edge, as the SAR flip-flops see them
let rdy_fall_plus = -1
let rdy_fall_minus = -1
let rdy_rise_plus = -1
let rdy_rise_minus = -1
* each fall is looked for after its own rise, since at slow the first pulse ends after the second window opens
if rdy_edge_plus gt 0
  meas tran rdy_fall_plus when v(rdy)=half fall=1 td=$&rdy_edge_plus
end
if rdy_edge_minus gt 0
  meas tran rdy_fall_minus when v(rdy)=half fall=1 td=$&rdy_edge_minus
end
meas tran rdy_rise_plus trig v(rdy) val=0.2*vsup rise=1 td=15n targ v(rdy) val=0.8*vsup rise=1 td=15n
meas tran rdy_rise_minus trig v(rdy) val=0.2*vsup rise=1 td=31n targ v(rdy) val=0.8*vsup rise=1 td=31n

* a missing edge reads as a failed decision
let first = 999
let second = 999
if clk_to_rdy_plus gt 0
  let first = clk_to_rdy_plus*1e9
end
if clk_to_rdy_minus gt 0
  let second = clk_to_rdy_minus*1e9
end
let margin_plus = -999
let margin_minus = -999
if (dec_edge_plus gt 0) and (rdy_edge_plus gt 0)
  let margin_plus = (rdy_edge_plus-dec_edge_plus)*1e9
end
if (dec_edge_minus gt 0) and (rdy_edge_minus gt 0)
  let margin_minus = (rdy_edge_minus-dec_edge_minus)*1e9
end
let width_plus = -999
let width_minus = -999
if (rdy_edge_plus gt 0) and (rdy_fall_plus gt rdy_edge_plus)
  let width_plus = (rdy_fall_plus-rdy_edge_plus)*1e9
end
if (rdy_edge_minus gt 0) and (rdy_fall_minus gt rdy_edge_minus)
  let width_minus = (rdy_fall_minus-rdy_edge_minus)*1e9
end
let edge_plus = 999
let edge_minus = 999
if rdy_rise_plus gt 0
  let edge_plus = rdy_rise_plus*1e9
end
if rdy_rise_minus gt 0
  let edge_minus = rdy_rise_minus*1e9
end
let ok = 0
if (dec_plus gt 0.9*vsup) and (dec_minus gt -0.5) and (dec_minus lt 0.1*vsup)
  let ok = 1
end
echo t_decision_ns = $&first
echo t_decision_ns = $&second
echo dec_ok = $&ok
echo dec_margin_ns = $&margin_plus
echo dec_margin_ns = $&margin_minus
echo rdy_width_ns = $&width_plus
echo rdy_width_ns = $&width_minus
echo rdy_rise_ns = $&edge_plus
echo rdy_rise_ns = $&edge_minus
.endc
