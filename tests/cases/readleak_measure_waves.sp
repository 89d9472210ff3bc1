* ideal read slot: rd0 is high from 1.45 ns to 4.75 ns at its mid-level, and
* the bus settles to bus_start at 1.6 ns and then drifts linearly to bus_end
* at 4.8 ns; the stack return level is held at base

.param bus_start=0.0106 bus_end=0.0098 base=0.186
.param rd_high=1.2

vsup vdd 0 1.2
vrd rd0 0 pwl(0 0 1.4n 0 1.5n {rd_high} 4.7n {rd_high} 4.8n 0)
vbus read_p 0 pwl(0 0.35 1.4n 0.35 1.6n {bus_start} 4.8n {bus_end})
rbus read_p 0 1k

.subckt ideal_slice
vba ba 0 {base}
.ends ideal_slice
.subckt ideal_core
xs0p ideal_slice
.ends ideal_core
xdut ideal_core
