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

* two rotations after reset
.tran 2p 33n 0 10p
.save i(vsup)
.meas tran supply avg i(vsup) from=6.33n to=33n
.meas tran analog_mw param='-supply * vdd * 1e3'
.end
