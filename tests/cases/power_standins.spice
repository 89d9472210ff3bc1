* stand-ins for the sakmix top cell with a known supply current, for the tests of benches/power.sp

* 2 mA from vdd, plus 1 mA during the second half of each 10 ns, so the average from 6.33 ns to 33 ns is known
.subckt power_known rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd vss
rload vdd vss 600
gpulse vdd vss pulse_v vss 1m
vpulse pulse_v vss pulse(0 1 5n 1p 1p 5n 10n)
rbias ibias vss 1k
rout out_p vss 1meg
rout2 out_n vss 1meg
rclk adc_clk vss 1meg
.ends power_known
