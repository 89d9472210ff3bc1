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

.control
op
let kelvin = v(celsius) + 273.15
ac lin 1 2.4g 2.4g
let admittance = -i(vprobe)
let cp = imag(admittance) / (2 * pi * 2.4e9)
let rp = 1 / real(admittance)

* charge-sampling gain from the emf to the differential Cr voltage
let cr = 8e-12
let fout = 300e6
let beta = (2 * 2.4e9 * cp + 1 / (2 * rp)) / (fout * cr)
let gain = (2 / pi) * mag(i(vsense)) / (fout * cr) / (1 + beta)
noise v(current) vrf lin 1 2.4g 2.4g
setplot noise1

* white circuit noise also folds down from the odd lo harmonics, by pi^2/8 in all
let boltzmann = 1.380649e-23
let source = 4 * boltzmann * op1.kelvin * 50
let circuit = inoise_spectrum^2 - source
let fold = pi^2 / 8

* kT/C of each path's Cr, spread over the first Nyquist band of the output
let sampled = 2 * boltzmann * op1.kelvin / ac1.cr / (ac1.fout / 2) / ac1.gain^2
let nf_dsb_db = 10 * log10(1 + fold * circuit / source + sampled / (2 * source))
let gm_noise_db = 10 * log10(inoise_spectrum^2 / source)
print gm_noise_db nf_dsb_db
.endc
.end
