Rutherm model parameters: series resistance of the two bridge switches that conduct, each polarity
.include $ROOT/benches/sensor.inc

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
venda ENDA_HI 0 0
vendb ENDB_HI 0 0
xbridge ENDA_HI ENDB_HI SNS SNSB VN VDD VDDB 0 bridge
rsensor SNS SNSB rsensor r={r_sensor_50}
.csparam vsup = {vdd}

.control
foreach t 0 25 50 75 100
  option temp=$t
  alter venda dc = $&vsup
  op
  let switches = (vsup - (v(xbridge.enda) - v(snsb)))/(-i(vddb))
  echo switches_ohm_$t = $&switches
  alter venda dc = 0
  alter vendb dc = $&vsup
  op
  let switches = (vsup - (v(snsb) - v(xbridge.enda)))/(-i(vddb))
  echo switches_ohm_$t = $&switches
  alter vendb dc = 0
end
.endc
.end
