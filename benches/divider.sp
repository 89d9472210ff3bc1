* sakmix divide-by-4 testbench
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

XBUF lo_in lop lon lo_clk vbn vddbuf 0 sakmix_lobuf
cwp lop 0 70f
cwn lon 0 70f

XDUT lo_clk clk vdddiv 0 sakmix_div4
cclk clk 0 60f

.control
tran 1p 80n 0 2p
let tend = 80n
let tstart = tend - 50n
let half = v(vdd)[0]/2
set tstart = $&tstart
set half = $&half

* first and last rising edge in the window
meas tran lo_first when v(lo_clk)=$&half rise=1 td=$&tstart
meas tran lo_last when v(lo_clk)=$&half rise=last
meas tran clk_first when v(clk)=$&half rise=1 td=$&tstart
meas tran clk_last when v(clk)=$&half rise=last
set span_lo = $&lo_last
set start_lo = $&lo_first
set span_clk = $&clk_last
set start_clk = $&clk_first

* divider power
meas tran idiv avg i(vdiv) from=$&tstart to=$&tend
let power = -idiv*v(vdd)[0]*1e3
echo "power_mw = $&power"

* rising edges counted in the window
linearize v(lo_clk) v(clk)
let count = length(time)
let window = time[1,count-1] ge $tstart
let high = v(lo_clk) gt $half
let lo_edges = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*window)*(count-1)
let high = v(clk) gt $half
let clk_edges = mean(((high[1,count-1] - high[0,count-2]) gt 0.5)*window)*(count-1)
let lo_period = ($span_lo - $start_lo)/(lo_edges - 1)
let clk_period = ($span_clk - $start_clk)/(clk_edges - 1)
let ratio = clk_period/lo_period
echo "lo_edges = $&lo_edges"
echo "clk_edges = $&clk_edges"
echo "divider_ratio = $&ratio"
.endc
.end
