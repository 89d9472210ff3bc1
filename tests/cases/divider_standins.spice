* stand-ins for the tests of benches/divider.sp: an ideal LO buffer and
* dividers of known ratio, each drawing 1 mA from its supply

.subckt lobuf_ideal lo_in lop lon lo_clk vbn vdd vss
elo lo_clk vss lo_in vss 1
rlop lop vss 1k
rlon lon vss 1k
.ends lobuf_ideal

.model tff_bin adc_bridge(in_low=0.6 in_high=0.6)
.model tff_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model tff_one d_pullup

* divide by 2: one toggle flip-flop
.subckt div_by2 lo_clk clk vdd vss
rload vdd vss 1.2k
ain [lo_clk] [c0] tff_bin
aone one tff_one
a1 one c0 NULL NULL q1 nq1 tff
aout [q1] [clk] tff_out
.ends div_by2

* divide by 4: two toggle flip-flops
.subckt div_by4 lo_clk clk vdd vss
rload vdd vss 1.2k
ain [lo_clk] [c0] tff_bin
aone one tff_one
a1 one c0 NULL NULL q1 nq1 tff
a2 one q1 NULL NULL q2 nq2 tff
aout [q2] [clk] tff_out
.ends div_by4

* divide by 8: three toggle flip-flops
.subckt div_by8 lo_clk clk vdd vss
rload vdd vss 1.2k
ain [lo_clk] [c0] tff_bin
aone one tff_one
a1 one c0 NULL NULL q1 nq1 tff
a2 one q1 NULL NULL q2 nq2 tff
a3 one q2 NULL NULL q3 nq3 tff
aout [q3] [clk] tff_out
.ends div_by8

* a divider that never toggles
.subckt div_stuck lo_clk clk vdd vss
rload vdd vss 1.2k
rclk clk vss 1k
.ends div_stuck
