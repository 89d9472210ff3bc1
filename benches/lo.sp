* sakmix lo buffer testbench
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice
.include spice/sakmix_core.spice

.param flo=2.4g
.param tedge=30p
.param gate_p=0.75 gate_n=0.75
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vcm vcm 0 0.35
vperiod lo_period 0 {1/flo}

* ibias diode standing in for the transconductor
ibias vdd vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* lo source, 50 ohm
vlo losrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo losrc lo_in 50

XDUT lo_in lop lon lo_clk vbn vddbuf 0 sakmix_lobuf

* the core's lo switches as the load, with Y held at vcm through INT and RST of capacitor 0
vint int0 0 {vdd}
vrst rst0 0 {vdd}
vbpv bpv0 0 {vdd}
vidle idle 0 0
von on 0 {vdd}
xcore xp lop lon int0 idle idle idle bpv0 idle idle idle idle idle idle idle rst0 idle idle idle vcm read_p read_n on vdd 0 sakmix_core

* divider as the lo_clk load, on its own supply
XDIV lo_clk clk vdddiv 0 sakmix_div4
cclk clk 0 60f

* threshold replica, constant current of 100 nA times W/L at 50 mV drain bias
vths ths 0 0.35
vthd thd ths 0.05
vthg thg 0 0.8
XTH thd thg ths 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=13.4u ps=16.1u

.ic v(lop)={gate_p} v(lon)={gate_n}

.control
* switch threshold at the common mode
dc vthg 0 1.3 1m
let idrain = -i(vthd)
meas dc vgsth when idrain=15.38u
set thlevel = $&vgsth
let vth_v = vgsth - 0.35
print vth_v
.endc
.include benches/lo_settle.inc
.include benches/lo_measure.inc
.end
