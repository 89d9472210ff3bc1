* sakmix supply power, 2.4 GHz lo
.include spice/sakmix.spice

vsup vdd 0 {vdd}
vrf rf_src 0 0
rrf rf_src rf_in 50
vlo lo_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
rlo lo_src lo_in 50
ibias vdd ibias 50u
vcms vcm_src 0 0.35
rcms vcm_src vcm 10
vrange range_hi 0 {vdd}
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
xdut rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd 0 sakmix
cadcp out_p 0 0.5p
cadcn out_n 0 0.5p
cclk adc_clk 0 20f

* a mean current needs no tighter tolerance than the gain runs
.option reltol=1e-3
.save i(vsup) v(vdd)

* two rotations after reset
.control
* xspice devices would otherwise force trtol to 1 and triple the number of steps
set xtrtol=7
tran 2p 33n 0 10p
meas tran supply avg i(vsup) from=6.33n to=33n
let analog_mw = -supply*v(vdd)[0]*1e3
print analog_mw
.endc
.end
