* sakmix lo buffer testbench
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice

.param flo=2.4g
.param tedge=30p
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vperiod lo_period 0 {1/flo}

* ibias diode standing in for the transconductor
ibias vdd vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* lo source, 50 ohm
vlo losrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo losrc lo_in 50

XDUT lo_in lop lon lo_clk vbn vddbuf 0 sakmix_lobuf

* switch loads with drain and source held at the common mode
vcm vcm 0 0.35
XSP dp lop sp 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=13.4u ps=16.1u
XSN dn lon sn 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=13.4u ps=16.1u
rdp dp vcm 10
rsp sp vcm 10
rdn dn vcm 10
rsn sn vcm 10
cwp lop 0 10f
cwn lon 0 10f

* divider as the lo_clk load, on its own supply
XDIV lo_clk clk vdddiv 0 sakmix_div4
cclk clk 0 60f

* threshold replica, constant current of 100 nA times W/L at 50 mV drain bias
vths ths 0 0.35
vthd thd ths 0.05
vthg thg 0 0.8
XTH thd thg ths 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=13.4u ps=16.1u

.control
* switch threshold at the common mode
dc vthg 0 1.3 1m
let idrain = -i(vthd)
meas dc vgsth when idrain=15.38u
set thlevel = $&vgsth
let vth_v = vgsth - 0.35
print vth_v
.endc
.include benches/lo_measure.inc
.end
