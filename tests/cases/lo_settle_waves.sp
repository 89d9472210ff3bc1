* ideal ac-coupled gates: each driver is a square wave into 600 fF, and
* 11 kohm returns the gate to 0.75 V, so a settled gate has a mean of 0.75 V
* the drivers have unequal duty, 30 % for lop and 60 % for lon

.param period=416.6667p
.param gate_p=0.75 gate_n=0.75

vperiod lo_period 0 {period}
vref ref 0 0.75
vdrvb drvb 0 pulse(0 1.2 100p 20p 20p {0.3*period-20p} {period})
vdrva drva 0 pulse(1.2 0 100p 20p 20p {0.4*period-20p} {period})
cp lop drvb 600f
cn lon drva 600f
rp lop ref 11k
rn lon ref 11k

.ic v(lop)={gate_p} v(lon)={gate_n}
