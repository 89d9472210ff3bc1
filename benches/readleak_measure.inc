.control
tran 1p 4.85n

* bus level a quarter of the read slot after rd0 rises, and just before it falls
let half = mean(v(vdd))/2
meas tran read_on when v(rd0)=$&half rise=1
meas tran read_off when v(rd0)=$&half fall=1 td=$&read_on
let settled = read_on + (read_off - read_on)/4
let closing = read_off - 50p
meas tran vstart find v(read_p) at=$&settled
meas tran vend find v(read_p) at=$&closing
meas tran vbase find v(xdut.xs0p.ba) at=$&settled
let loss_pct = 100*abs(vend - vstart)/abs(vbase - vstart)
print loss_pct
.endc
