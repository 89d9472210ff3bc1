* sakmix start-up: bias over a supply ramp with the lo held, then the divider
.include spice/sakmix_gm.spice
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice

.param tlo=25u
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 50u)
rrf rf_in 0 50
vcm ycm 0 pwl(0 0 1u 0.35)
vlo lo_src 0 pulse(0 {vdd} {tlo} 30p 30p 178.33p 416.67p)
rlo lo_src lo_in 50
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
cxp xp 0 50f
rsw xp ycm 100
xlo lo_in lop lon lo_clk vbn vdd 0 sakmix_lobuf
xdiv lo_clk clk vdd 0 sakmix_div4
clop lop 0 60f
clon lon 0 60f
cclk clk 0 60f

.option method=gear reltol=1e-4
.save v(xgm.x) v(clk) v(vdd)
.control
tran 5n 25.08u 0 20n
let lo_start = 25u
meas tran held find v(xgm.x) at=$&lo_start
let error = abs(v(xgm.x) - held) / held
meas tran last_out when error=0.01 cross=last
let settle_us = 1e6 * (last_out - 1u)
print settle_us

* divided clock over 30 of its periods, 50 ns at 2.4 GHz
let start = lo_start + 20n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran clk_first when v(clk)=$&half rise=1 td=$&start
meas tran clk_last when v(clk)=$&half rise=31 td=$&start
let divider_ratio = (clk_last - clk_first) / 30 / 416.67p
print divider_ratio
.endc
.end
