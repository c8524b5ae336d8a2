* sensor: 10 kOhm at 50 C, 0.17 %/C
.model rsensor r(tnom=50 tc1=1.7e-3)
.param r_sensor_50 = 10k
