Ready buffer: delay and pulse width of RDY into the logic's clock root and wire
vdd vdd 0 {vdd}
vin in0 0 pulse(0 {vdd} 2n 80p 80p 1n 10n)
rin in0 in 100
cin in 0 15f
xbuf in out vdd 0 readybuffer
* the routed logic's clkbuf_16 input and wire, and 15 fF to the logic
cload out 0 31f
.tran 5p 8n
.csparam vsup = {vdd}
.control
run
let half = vsup/2
meas tran t_rise trig v(in) val=half rise=1 targ v(out) val=half rise=1
meas tran t_fall trig v(in) val=half fall=1 targ v(out) val=half fall=1
meas tran w_in trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran w_out trig v(out) val=half rise=1 targ v(out) val=half fall=1
echo delay_rise_ns = $&t_rise
.endc
.end
