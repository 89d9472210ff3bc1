.control
op
let kelvin = v(celsius) + 273.15
set operating = $curplot

* Cp and Rp at X', and the current into Y
ac lin 1 $&flo $&flo
let admittance = -i(vprobe)
let cp = imag(admittance)/(2*pi*real(frequency))
let rp = 1/real(admittance)

* charge-sampling gain from the emf to the differential Cr voltage
let beta = (2*flo*cp + 1/(2*rp))/(fout*cr)
let gain = (2/pi)*mag(i(vsense))/(fout*cr)/(1 + beta)
set small_signal = $curplot
noise v(current) vrf lin 1 $&flo $&flo
setplot noise1

* white circuit noise also folds down from the odd lo harmonics, by pi^2/8 in all
let boltzmann = 1.380649e-23
let source = 4*boltzmann*{$operating}.kelvin*50
let circuit = inoise_spectrum^2 - source
let fold = pi^2/8

* kT/C of each path's Cr, spread over the first Nyquist band of the output
let sampled = 2*boltzmann*{$operating}.kelvin/cr/(fout/2)/{$small_signal}.gain^2
let nf_dsb_db = 10*log10(1 + fold*circuit/source + sampled/(2*source))
let gm_noise_db = 10*log10(inoise_spectrum^2/source)
print gm_noise_db nf_dsb_db
.endc
