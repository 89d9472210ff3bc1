* sakmix_gm bias loop phase margin
.include spice/sakmix_gm.spice

* the loop is opened at x, where the output impedance is tiny beside Rf plus the gate
* copy a: forward path, gate driven, gain from gn to x
vsupa vdda 0 {vdd}
iba vdda iba 50u
rsrca rfa 0 50
xa rfa xpa iba vbna vdda 0 sakmix_gm
cxpa xpa 0 50f
rswa xpa ya 100
vya ya 0 0.35
vta ta 0 dc 0 ac 0
cbreaka ta xa.gn 1

* copy b: feedback path, x driven, transfer from x to gn
vsupb vddb 0 {vdd}
ibb vddb ibb 50u
rsrcb rfb 0 50
xb rfb xpb ibb vbnb vddb 0 sakmix_gm
cxpb xpb 0 50f
rswb xpb yb 100
vyb yb 0 0.35
vtb tb 0 dc 0 ac 0
cbreakb tb xb.x 1

.control
op
let vx_a = v(xa.x)
let vx_b = v(xb.x)
print vx_a vx_b

alter vta acmag = 1
ac dec 40 1k 2g
let forward = v(xa.x) / v(xa.gn)
setplot ac1
alter vta acmag = 0
alter vtb acmag = 1
ac dec 40 1k 2g
let feedback = v(xb.gn) / v(xb.x)
let loop = -ac1.forward * feedback
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_gain_db find vdb(loop) at=1k
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase when loop_mag=1 fall=1
* the phase lag at crossover, taken into (-360, 0] degrees, so that a loop whose
* low-frequency gain is negative (positive feedback) gives a negative margin
let phase_lag = phase_at_crossover - 360*ceil(phase_at_crossover/360)
let phase_margin_deg = 180 + phase_lag
let crossover_mhz = crossover_hz / 1e6
print crossover_mhz phase_margin_deg
.endc
.end
