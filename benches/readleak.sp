* sakmix read of a negative sample
.include spice/sakmix_core.spice

.param vlo_dc=0.75 sample=-0.1
vsup vdd 0 {vdd}
vcm vcm 0 0.35
vlop lop 0 {vlo_dc + vdd/2}
vlon lon 0 {vlo_dc - vdd/2}
vsig sig 0 {0.35 + sample}
rsig sig xp 100
vidle idle 0 0
von on 0 {vdd}

* capacitor 0 integrates, then is read; the others stay in reset
vbpv bpv0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vint int0 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
vrd rd0 0 pwl(0 0 1.4n 0 1.5n {vdd} 4.7n {vdd} 4.8n 0)
xdut xp lop lon int0 idle idle idle bpv0 on on on rd0 idle idle idle idle on on on vcm read_p read_n on vdd 0 sakmix_core
cadc read_p 0 20f

.tran 1p 4.8n
.meas tran vstart find v(read_p) at=2.2n
.meas tran vend find v(read_p) at=4.7n
.meas tran vbase find v(xdut.xs0p.ba) at=2.2n
.meas tran loss_pct param='100 * abs(vend - vstart) / abs(vbase - vstart)'
.end
