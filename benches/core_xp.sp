* sakmix_core capacitance at x' with the lo switches off
.include spice/sakmix_core.spice

vsup vdd 0 {vdd}
vcm vcm 0 0.35
vlop lop 0 0
vlon lon 0 0
vidle idle 0 0
von on 0 {vdd}
vrange range_hi 0 {vdd}
vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp 100k
cprobe xprobe xp 1n
* reset state, as between conversions: bpv and rst on, int and rd off
xcore xp lop lon idle idle idle idle on on on on idle idle idle idle on on on on vcm read_p read_n range_hi vdd 0 sakmix_core

.control
ac lin 1 2.4g 2.4g
let admittance = -i(vprobe)
let cp_ff = 1e15 * imag(admittance) / (2 * pi * 2.4e9)
print cp_ff
.endc
.end
