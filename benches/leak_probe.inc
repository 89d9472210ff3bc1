.control
* admittance at xp with both lo switches off, at the lo frequency
op
let lo_frequency = 1/v(lo_period)
ac lin 1 $&lo_frequency $&lo_frequency
let admittance = -i(vprobe)
let $cp_name = 1e15*imag(admittance)/(2*pi*real(frequency))
let $rp_name = 1e-3/real(admittance)
print $cp_name $rp_name
.endc
