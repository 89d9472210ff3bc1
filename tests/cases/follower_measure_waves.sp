* ideal followers: each output is its own shift plus its gain times the bus,
* and the stack return level is vrd

.param vrd=0.18
.param gain_p=0.9 shift_p=0.6 gain_n=0.85 shift_n=0.55

vsup vdd 0 1.2
vbus bus 0 dc 0.15 ac 1
rbus bus 0 1k

.subckt ideal_core
vvrd vrd 0 {vrd}
.ends ideal_core
xcore ideal_core

vshift_p base_p 0 {shift_p}
eout_p out_p base_p bus 0 {gain_p}
vshift_n base_n 0 {shift_n}
eout_n out_n base_n bus 0 {gain_n}
