.control
tran 1p 4.85n

* read slot edges of rd0: its half level going up, and the start of its fall
let half = mean(v(vdd))/2
let falling = 0.95*mean(v(vdd))
meas tran read_on when v(rd0)=$&half rise=1
meas tran read_end when v(rd0)=$&falling fall=1 td=$&read_on

* the bus has settled where its slope last falls below 2 mV/ns inside the slot.
* a sample that leaks 1 % over the slot drifts at about a quarter of that, and a bus that never settles
* leaves no crossing, so the measure fails rather than reading a short window
let slope = abs(deriv(v(read_p)))
let inside = (time gt read_on) * (time lt read_end)
let gated = slope * inside + 1e12 * (1 - inside)
meas tran settled when gated=2e6 fall=last

* the window closes as rd0 starts to fall, because the gate's feedthrough onto the floating stack
* moves the bus by tens of millivolts and is not leakage
meas tran vstart find v(read_p) at=$&settled
meas tran vend find v(read_p) at=$&read_end
meas tran vbase find v(xdut.vrd) at=$&settled
let loss_pct = 100*abs(vend - vstart)/abs(vbase - vstart)
print loss_pct
.endc
