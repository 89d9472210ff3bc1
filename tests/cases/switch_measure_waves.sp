* ideal lo switches whose conductance follows the gate above 0.3 V, so the
* on-resistance is known in the middle of each gate's high half-period
* each gate rises in 30 ps, droops linearly by droop over its high
* half-period and falls in 30 ps; lon is lop half a period later

.param period=416.6667p
.param ron_p=80 ron_n=60
.param low=0.1 top=1.3 droop=0.1 ramp=30p
.param lon_high=1

vperiod lo_period 0 {period}
vlop lop 0 pwl(0 {low} {ramp} {top} {period/2} {top-droop} {period/2+ramp} {low} {period} {low}) r=0
vlon lon_full 0 pwl(0 {low} {ramp} {top} {period/2} {top-droop} {period/2+ramp} {low} {period} {low}) r=0 td={period/2}
elon lon 0 lon_full 0 {lon_high}

* a standing current and the probe that the measurement alters
ibase 0 xp dc 50u
ixp 0 xp dc 0

.subckt ideal_core xp lop lon
vyp yp 0 0.35
vyn yn 0 0.35
bswp xp yp i = v(xp,yp)*max(v(lop) - 0.3, 0)/(0.9*ron_p)
bswn xp yn i = v(xp,yn)*max(v(lon) - 0.3, 0)/(0.9*ron_n)
.ends ideal_core
xdut xp lop lon ideal_core
