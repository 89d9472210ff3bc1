* sakmix differential output offset, no rf, 2.4 GHz lo
.include spice/sakmix.spice

.param flo=2.4g
.param tedge=30p

vsup vdd 0 {vdd}
vrf rf_src 0 0
rrf rf_src rf_in 50
vlo lo_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo lo_src lo_in 50
ibias vdd ibias 50u
vcms vcm_src 0 0.35
rcms vcm_src vcm 10
vrange range_hi 0 {vdd}
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
xdut rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd 0 sakmix
cadcp out_p 0 0.5p
cadcn out_n 0 0.5p
cclk adc_clk 0 20f

* xspice lowers the truncation tolerance to 1, which nearly doubles the run
* time. The default of 7 moved the offset by about 30 uV at tt.
.option xtrtol=7
.tran 2p 74n 0 10p
.include benches/offset_measure.inc
.end
