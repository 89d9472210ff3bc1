* ideal lo gate waveforms with known crossings, edges, levels and supply current
* lop rises at the start of each period and starts to fall at fall_p; lon
* rises at rise_n and starts to fall at fall_n, one period later than its rise
* cycle. ramps are linear, 30 ps rising and 40 ps falling.

.param period=416.6667p
.param low=0.1 high_p=1.3 high_n=1.25
.param fall_p=200p rise_n=185p fall_n=428.6667p
.param ramp_up=30p ramp_down=40p
* a bump of 50 mV on lop for 20 ps, starting at bump_at
.param bump=0 bump_at=1n

vsup vdd 0 1.2
vbuf vddbuf 0 1.2
rbuf vddbuf 0 360
vperiod lo_period 0 {period}

vlop lop_base 0 pulse({low} {high_p} 0 {ramp_up} {ramp_down} {fall_p-ramp_up} {period})
vbump lop lop_base pwl(0 0 {bump_at} 0 {bump_at+1p} {bump} {bump_at+20p} {bump} {bump_at+21p} 0)
rlop lop 0 1k
vlon lon 0 pulse({low} {high_n} {rise_n} {ramp_up} {ramp_down} {fall_n-rise_n-ramp_up} {period})
