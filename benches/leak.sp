* sakmix leakage at X and X' with the core attached
.include spice/sakmix_gm.spice
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice
.include spice/sakmix_core.spice

.param flo=2.4g range=1 probe=1
.param tedge=30p
.param gate_p=0.75 gate_n=0.75
.param split=0.1

* supplies, bias and rf port
vsup vdd 0 {vdd}
vcm vcm 0 0.35
ibias vdd ibias 50u
vrf rf_src 0 0
rrf rf_src rf_in 50
vperiod lo_period 0 {1/flo}
vrange range_hi 0 {range*vdd}

* lo source, 50 ohm, and the divider as the lo_clk load
vlo losrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo losrc lo_in 50
xlo lo_in lop lon lo_clk vbn vdd 0 sakmix_lobuf
xdiv lo_clk clk vdd 0 sakmix_div4
cclk clk 0 60f

* for the ac probe the gates are held at vss and the probe is tied to xp
rholdp lop 0 {probe > 0.5 ? 1 : 1e12}
rholdn lon 0 {probe > 0.5 ? 1 : 1e12}
vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp {probe > 0.5 ? 100k : 1e12}
cprobe xprobe xp {probe > 0.5 ? 1n : 1e-18}

* capacitor 0 integrates on Y, the others are in reset
vidle idle 0 0
von on 0 {vdd}
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
xcore xp lop lon on idle idle idle on on on on idle idle idle idle idle on on on vcm read_p read_n range_hi vdd 0 sakmix_core

* Y+ and Y- start apart, the coupling capacitors from a settled run
.ic v(xcore.yp)={0.35 + split/2} v(xcore.yn)={0.35 - split/2}
.ic v(lop)={gate_p} v(lon)={gate_n}

* high range
.control
set cp_name = cp_ff
set rp_name = rp_kohm
set lambda_name = lambda_pct
.endc
.include benches/leak_probe.inc
.control
alterparam probe = 0
reset
.endc
.include benches/lo_settle.inc
.include benches/leak_decay.inc

* low range, with the leak-match capacitor switched in
.control
alterparam flo = 1.2g
alterparam range = 0
alterparam probe = 1
reset
set cp_name = cp_low_ff
set rp_name = rp_low_kohm
set lambda_name = lambda_low_pct
.endc
.include benches/leak_probe.inc
.control
alterparam probe = 0
reset
.endc
.include benches/lo_settle.inc
.include benches/leak_decay.inc
.end
