* DEC's 20 to 80 % edges at the two judged decisions, for the flow's input transition on DEC
.control
let dec_rise = -1
let dec_fall = -1
meas tran dec_rise trig v(dec) val=0.2*vsup rise=1 td=15n targ v(dec) val=0.8*vsup rise=1 td=15n
meas tran dec_fall trig v(dec) val=0.8*vsup fall=1 td=31n targ v(dec) val=0.2*vsup fall=1 td=31n
let dec_rise_ns = 999
let dec_fall_ns = 999
if dec_rise gt 0
  let dec_rise_ns = dec_rise*1e9
end
if dec_fall gt 0
  let dec_fall_ns = dec_fall*1e9
end
echo dec_edge_ns = $&dec_rise_ns
echo dec_edge_ns = $&dec_fall_ns
.endc
