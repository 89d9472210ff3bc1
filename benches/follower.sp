* sakmix source followers at the quiescent read-bus level
.include spice/sakmix_gm.spice
.include spice/sakmix_core.spice
.include spice/sakmix_sf.spice

vsup vdd 0 {vdd}
vcm vcm 0 0.35
ibias vdd ibias 50u
vrf rf_in 0 0
vidle idle 0 0
von on 0 {vdd}
vbus bus 0 dc 0.15 ac 1
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
xcore xp idle idle idle idle idle idle on on on on idle idle idle idle on on on on vcm read_p read_n on vdd 0 sakmix_core
xsf bus bus out_p out_n vbn vdd 0 sakmix_sf
cadcp out_p 0 0.5p
cadcn out_n 0 0.5p

.include benches/follower_measure.inc
.end
