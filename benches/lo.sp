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
vfreq freq 0 {flo}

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
dc vthg 0 1.3 1m
let idrain = -i(vthd)
meas dc vgsth when idrain=15.38u
let level = vgsth
set thlevel = $&level
let vth = vgsth - 0.35
echo "vth_v = $&vth"

tran 1p 80n 0 1p
let period = 1/v(freq)[0]
let tend = 80n
let tstart = tend - 4*period
let lvl = $thlevel

* overlap at each crossing
* the crossings are taken half a period early, so that the falling edge paired
* with the last one still lies inside the transient
let tcross = tstart - period/2
let k = 1
while k <= 4
  meas tran tcp when v(lop)=v(lon) rise=$&k td=$&tcross
  let tfrom = tcp - period/4
  meas tran tup when v(lop)=$&lvl rise=1 td=$&tfrom
  meas tran tdown when v(lon)=$&lvl fall=1 td=$&tfrom
  let overlap = (tdown - tup)*1e12
  echo "overlap_ps = $&overlap"
  meas tran tcn when v(lon)=v(lop) rise=$&k td=$&tcross
  let tfrom = tcn - period/4
  meas tran tup when v(lon)=$&lvl rise=1 td=$&tfrom
  meas tran tdown when v(lop)=$&lvl fall=1 td=$&tfrom
  let overlap = (tdown - tup)*1e12
  echo "overlap_ps = $&overlap"
  let k = k + 1
end

* levels and edges of each phase
foreach gate lop lon
  meas tran vmax max v($gate) from=$&tstart to=$&tend
  meas tran vmin min v($gate) from=$&tstart to=$&tend
  meas tran vmean avg v($gate) from=$&tstart to=$&tend
  echo "vhigh_v = $&vmax"
  echo "vdc_v = $&vmean"
  let v20 = vmin + 0.2*(vmax - vmin)
  let v80 = vmin + 0.8*(vmax - vmin)
  meas tran t20 when v($gate)=$&v20 rise=1 td=$&tstart
  meas tran t80 when v($gate)=$&v80 rise=1 td=$&t20
  let edge = (t80 - t20)*1e12
  echo "edge_ps = $&edge"
  meas tran t80 when v($gate)=$&v80 fall=1 td=$&tstart
  meas tran t20 when v($gate)=$&v20 fall=1 td=$&t80
  let edge = (t20 - t80)*1e12
  echo "edge_ps = $&edge"
end

* buffer power
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tend
let power = -ibuf*v(vdd)[0]*1e3
echo "power_mw = $&power"
.endc
.end
