* sakmix start-up: bias over a supply ramp with the lo held, then the divider
.include spice/sakmix_gm.spice
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice

.param flo=2.4g
.param tedge=30p
.param tlo=25u

* ramps for the transient, full levels for the operating point
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 50u pwl(0 0 1u 50u)
vcm ycm 0 dc 0.35 pwl(0 0 1u 0.35)
vperiod lo_period 0 {1/flo}

vlo lo_src 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo lo_src lo_in 50
rrf rf_in 0 50
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
cxp xp 0 50f
rsw xp ycm 100
xlo lo_in lop lon lo_clk vbn vdd 0 sakmix_lobuf
xdiv lo_clk clk vdd 0 sakmix_div4
clop lop 0 60f
clon lon 0 60f
cclk clk 0 60f

.option method=gear reltol=1e-4
.save v(xgm.x) v(clk) v(vdd) v(lo_in) v(lo_period)
.include benches/startup_measure.inc
.end
