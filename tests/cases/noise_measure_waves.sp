* a noiseless transconductance gm behind extra ohms of series resistance,
* so the circuit adds 4kT times extra to the source's 4kT times 50 ohm, and a
* known capacitance and resistance at X'

.param gm=50m extra=50
.param cp=200f rp=2k

btemp celsius 0 v=temper
rtemp celsius 0 1meg

vrf emf 0 dc 0 ac 1
rrf emf rf_in 50
rextra rf_in gate {extra}
ggm ysense 0 gate 0 {gm}
vsense ysense yhold 0
vhold yhold 0 0.35
hsense current 0 vsense 1

vprobe xprobe 0 dc 0.35 ac 1
rbias xprobe xp2 100k
cprobe xprobe xp2 1n
cx xp2 0 {cp}
rx xp2 0 {rp}
