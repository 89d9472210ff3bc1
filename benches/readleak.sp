* sakmix read of a negative sample
.include spice/sakmix_lobuf.spice
.include spice/sakmix_div4.spice
.include spice/sakmix_core.spice

.param flo=2.4g
.param tedge=30p
.param gate_p=0.75 gate_n=0.75
* -0.07 V on Y put the bus where a -0.1 V sample on the earlier two-half stack put it, 0.023 V at -40 C and
* 0.033 V at 85 C at ff_cold on its extracted core. the stack of four reads four times the sample, but the bus's
* share of the smaller stacked capacitance and the charge of the read leave it about 0.07 V on Y to reach that level.
* the sample is kept with vrd at 0.4 vcm, which leaves the bus 1 mV and 22 mV above vss
.param sample=-0.07

* supplies
vsup vdd 0 {vdd}
vcm vcm 0 0.35
vperiod lo_period 0 {1/flo}

* ibias diode standing in for the transconductor
ibias vdd vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* lo source, 50 ohm, and the divider as the lo_clk load
vlo losrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlo losrc lo_in 50
xlo lo_in lop lon lo_clk vbn vdd 0 sakmix_lobuf
xdiv lo_clk clk vdd 0 sakmix_div4
cclk clk 0 60f

* the sample level on X'
vsig sig 0 {0.35 + sample}
rsig sig xp 100
vidle idle 0 0
von on 0 {vdd}

* capacitor 0 holds the sample, then is read; the others stay in reset
vbpv bpv0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vint int0 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
vrd rd0 0 pwl(0 0 1.4n 0 1.5n {vdd} 4.7n {vdd} 4.8n 0)
xdut xp lop lon int0 idle idle idle bpv0 on on on rd0 idle idle idle idle on on on vcm read_p read_n on vdd 0 sakmix_core
cadc read_p 0 20f

* Y and the capacitor start at the sample, the coupling capacitors from a settled run
.ic v(xdut.yp)={0.35 + sample} v(xdut.yn)={0.35 + sample}
.ic v(lop)={gate_p} v(lon)={gate_n}

.include benches/lo_settle.inc
.include benches/readleak_measure.inc
.end
