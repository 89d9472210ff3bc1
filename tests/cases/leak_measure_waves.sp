* known admittance at xp and a held difference between Y+ and Y- that
* decays by a known share each lo period, with a ripple at the lo rate that
* scales with it

.param flo=2.4g range=1 probe=1
.param rate_high=0.05 rate_low=0.1
.param split=0.1 ripple=0.1

vperiod lo_period 0 {1/flo}
vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp {probe > 0.5 ? 100k : 1e12}
cprobe xprobe xp {probe > 0.5 ? 1n : 1e-18}
cx xp 0 {range > 0.5 ? 200f : 500f}
rx xp 0 {range > 0.5 ? 2k : 1.5k}

.param rate={range > 0.5 ? rate_high : rate_low}
.subckt ideal_core
byp yp 0 v = 0.35 + split/2*exp(-rate*time*flo)*(1 + ripple*cos(2*pi*time*flo))
byn yn 0 v = 0.35 - split/2*exp(-rate*time*flo)*(1 + ripple*cos(2*pi*time*flo))
.ends ideal_core
xcore ideal_core
