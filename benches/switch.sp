* sakmix lo switch resistance
.include spice/sakmix_core.spice

.param vlo_dc=0.75
vsup vdd 0 {vdd}
vcm vcm 0 0.35
vlop lop 0 {vlo_dc + vdd/2}
vlon lon 0 {vlo_dc - vdd/2}
vint int0 0 {vdd}
vrst rst0 0 {vdd}
vbpv bpv0 0 {vdd}
vidle idle 0 0
von on 0 {vdd}
ixp 0 xp dc 0
xdut xp lop lon int0 idle idle idle bpv0 idle idle idle idle idle idle idle rst0 idle idle idle vcm read_p read_n on vdd 0 sakmix_core

.control
dc ixp 0 100u 100u
let drop = v(xp) - v(xdut.yp)
let ron_ohm = (drop[1] - drop[0]) / 100u
print ron_ohm
.endc
.end
