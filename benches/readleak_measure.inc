.control
tran 1p 4.85n

* read slot: rd0 through its half level going up, and rd0 leaving its high level at the end
let half = mean(v(vdd))/2
let leaving = 0.999*mean(v(vdd))
meas tran read_on when v(rd0)=$&half rise=1
meas tran read_end when v(rd0)=$&leaving fall=1 td=$&read_on

* the bus has settled once its mean over one lo period moves less than 2 mV/ns from one period to the next,
* which lets the lo's ripple on the bus average out. a sample that leaks 1 % over the slot drifts at about a
* quarter of that. the window opens one period after the first such pair, where an exponential settling
* has decayed by another e^4, and a bus that never settles leaves settled unset, so the measure fails
let span = 1/2.4e9
let step = 25p
let probe = read_on
let found = 0
while (found = 0) & (probe + 2*span < read_end)
  let from_first = probe
  let to_first = probe + span
  let to_second = probe + 2*span
  meas tran first avg v(read_p) from=$&from_first to=$&to_first
  meas tran second avg v(read_p) from=$&to_first to=$&to_second
  if abs(second - first)/span < 2e6
    let found = 1
    let settled = to_first
  end
  let probe = probe + step
end
print settled

* the sample is the bus above the stack return, whose decoupling recovers from the read's charge with a
* time constant of tens of nanoseconds and carries the bus with it on both paths alike.
* the gate's feedthrough onto the floating stack as rd0 falls is not leakage, so the window closes before it
meas tran vstart find v(read_p) at=$&settled
meas tran vend find v(read_p) at=$&read_end
meas tran vbase find v(xdut.vrd) at=$&settled
meas tran vbase_end find v(xdut.vrd) at=$&read_end
let loss_pct = 100*abs((vend - vbase_end) - (vstart - vbase))/abs(vstart - vbase)
print loss_pct
.endc
