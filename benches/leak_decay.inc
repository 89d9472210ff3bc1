.control
* decay of the held difference between Y+ and Y- over ten lo cycles, after
* the first, at the same lo phase
op
let run_end = 12*v(lo_period)
tran 2p $&run_end
let period = mean(v(lo_period))
let first = 2*period
let last = 12*period
let held = v(xcore.yp) - v(xcore.yn)
meas tran held_first find held at=$&first
meas tran held_last find held at=$&last
let $lambda_name = 100*(1 - (held_last/held_first)^(1/10))
print $lambda_name
unlet held_first held_last
.endc
