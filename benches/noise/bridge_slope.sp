bridge in both polarities at one temperature, for the code slope of D1 - D2

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vhigh high 0 {vdd}

xfirst high 0 SNS1 SNSB1 VN1 VDD VDDB 0 bridge
rsensor1 SNS1 SNSB1 rsensor r=10k
xsecond 0 high SNS2 SNSB2 VN2 VDD VDDB 0 bridge
rsensor2 SNS2 SNSB2 rsensor r=10k
.model rsensor r(tnom=50 tc1=1.7e-3)

.control
option numdgt=10
op
print v(SNS1) v(VN1) v(SNS2) v(VN2)
.endc

.end
