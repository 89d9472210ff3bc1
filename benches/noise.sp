* sakmix dsb noise figure estimate, 2.4 GHz lo
.include spice/sakmix_gm.spice
.include spice/sakmix_core.spice

.param vlo_dc=0.75
vsup vdd 0 {vdd}
vcm vcm 0 0.35
ibias vdd ibias 50u
vidle idle 0 0
von on 0 {vdd}
vlo lo 0 {vlo_dc - vdd/2}
btemp celsius 0 v=temper
rtemp celsius 0 1meg

* current into Y with its lo switch closed
vrf emf 0 dc 0 ac 1
rrf emf rf_in 50
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
rsw xp ysense 100
vsense ysense yhold 0
vhold yhold 0 0.35
hsense current 0 vsense 1

* Cp and Rp at X' with the core attached and both lo switches off
vrf2 emf2 0 0
rrf2 emf2 rf_in2 50
xgm2 rf_in2 xp2 ibias2 vbn2 vdd 0 sakmix_gm
ibias2 vdd ibias2 50u
vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp2 100k
cprobe xprobe xp2 1n
xcore xp2 lo lo idle idle idle idle on on on on idle idle idle idle on on on on vcm read_p read_n on vdd 0 sakmix_core

* design values of the sampler
.control
let flo = 2.4e9
let fout = 300e6
let cr = 8e-12
.endc
.include benches/noise_measure.inc
.end
