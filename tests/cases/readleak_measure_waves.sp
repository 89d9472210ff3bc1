* ideal read slot: rd0 is high from 1.45 ns to 4.75 ns at its mid-level, and
* the bus settles to bus_start at the settle time and then drifts linearly to
* bus_end at 4.8 ns; the stack return level moves from base to base_end
* over the same time

.param bus_start=0.0106 bus_end=0.0098 base=0.186 base_end=0.186 settle=1.6n
.param rd_high=1.2

vsup vdd 0 1.2
vrd rd0 0 pwl(0 0 1.4n 0 1.5n {rd_high} 4.7n {rd_high} 4.8n 0)
vbus read_p 0 pwl(0 0.35 1.4n 0.35 {settle} {bus_start} 4.8n {bus_end})
rbus read_p 0 1k

.subckt ideal_core
vbase vrd 0 pwl(0 {base} {settle} {base} 4.8n {base_end})
.ends ideal_core
xdut ideal_core
