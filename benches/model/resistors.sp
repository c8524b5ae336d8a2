Rutherm model parameters: replica reference and sensor over temperature
.include $ROOT/benches/sensor.inc

irref 0 ref_top 50u
xrref ref_top 0 0 rutherm_rref
isensor 0 sensor_top 50u
rsensor_replica sensor_top 0 rsensor r={r_sensor_50}

.control
foreach t 0 25 50 75 100
  option temp=$t
  op
  let r_ref = v(ref_top)/50u
  let r_sensor = v(sensor_top)/50u
  echo r_ref_$t = $&r_ref
  echo r_sensor_$t = $&r_sensor
end
.endc
.end
