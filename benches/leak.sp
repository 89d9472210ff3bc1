* sakmix leakage at X' with the core attached
.include spice/sakmix_gm.spice
.include spice/sakmix_core.spice

.param vlo_dc=0.75
vsup vdd 0 {vdd}
vcm vcm 0 0.35
ibias vdd ibias 50u
vrf rf_src 0 0
rrf rf_src rf_in 50
vlop lop 0 {vlo_dc - vdd/2}
vlon lon 0 {vlo_dc - vdd/2}
vidle idle 0 0
von on 0 {vdd}
vrange range_hi 0 {vdd}
vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp 100k
cprobe xprobe xp 1n
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
xcore xp lop lon idle idle idle idle on on on on idle idle idle idle on on on on vcm read_p read_n range_hi vdd 0 sakmix_core

* both lo switches off, so the probe sees Cp and Rp alone
.control
* nominal ch + cr of one path
let ch_cr = 19.2e-12
ac lin 1 2.4g 2.4g
let admittance = -i(vprobe)
let cp_ff = 1e15 * imag(admittance) / (2 * pi * 2.4e9)
let rp_kohm = 1e-3 / real(admittance)
let lambda_pct = 100 * (2e-15 * cp_ff + 1e-3 / (2 * 2.4e9 * rp_kohm)) / ch_cr
print cp_ff rp_kohm lambda_pct

* low range, with its leak-match capacitor switched in
alter vrange dc = 0
ac lin 1 1.2g 1.2g
let admittance = -i(vprobe)
let cp_low_ff = 1e15 * imag(admittance) / (2 * pi * 1.2e9)
let rp_low_kohm = 1e-3 / real(admittance)
let lambda_low_pct = 100 * (2e-15 * cp_low_ff + 1e-3 / (2 * 1.2e9 * rp_low_kohm)) / ac1.ch_cr
print cp_low_ff rp_low_kohm lambda_low_pct
.endc
.end
