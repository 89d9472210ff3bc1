* sakmix lo buffer

.subckt sakmix_lobuf lo_in lop lon lo_clk vbn vdd vss

* input buffer
* a is driven at half the strength of c2 so that it switches about one stage
* late and lands with c2. weak cross-coupled inverters pull the two into step.
XNI1 a lo_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPI1 a lo_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNI2 c1 lo_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPI2 c1 lo_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNI3 c2 c1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=2.18u ps=4.36u
XPI3 c2 c1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
XNK1 c2 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPK1 c2 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNK2 a c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPK2 a c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNI4 x a vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=2.18u ps=4.36u
XPI4 x a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
XNI5 xb c2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=2.18u ps=4.36u
XPI5 xb c2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u

* divider clock
XNC1 clkb a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC1 clkb a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNC2 lo_clk clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPC2 lo_clk clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u

* late copies
* the release delay is part inverter and part rppd into the nand gates. the rc
* share slows less at ss than an inverter does (about 1.5 times against 2.4
* times from ff_cold), so the overlap stays nearer its floor at the slow corners.
* the rppd is 0.6/6 um to hold about 19 ps at tt, because gate length mismatch
* in the tapers puts the worst of 20 samples about 7.6 ps under that
XND1 xd0 xb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=1.68u ps=3.36u
XPD1 xd0 xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
XRD1 xd0 xd vss rppd w=0.6u l=6u b=0
XND2 xbd0 x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=1.68u ps=3.36u
XPD2 xbd0 x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
XRD2 xbd0 xbd vss rppd w=0.6u l=6u b=0

* overlap nands
* each nand takes its own lo copy and a late copy made by inverting the other
* phase, so its driver goes high with the lo edge and low one release delay
* late. skew between x and xb in either direction can only lengthen the overlap.
XNA1 na xd sa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA2 sa x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPA1 na xd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPA2 na x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB1 nb xbd sb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB2 sb xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB1 nb xbd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB2 nb xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* drivers
* the first pmos is 4.5 um so that a driver falls a little faster than it rises.
* at 3 um the falling path lagged by about 10 ps at tt and 20 to 25 ps at ss_hot,
* which all went into the overlap
XNA3 na1 na vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPA3 na1 na vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XNA4 na2 na1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
XPA4 na2 na1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
XNA5 na3 na2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=6.36u ps=9.54u
XPA5 na3 na2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p as=4.25p pd=12.7u ps=15.9u
XNA6 drva na3 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 ad=3.74p as=4.68p pd=13.7u ps=17.2u
XPA6 drva na3 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=16 ad=7.48p as=8.42p pd=27.4u ps=30.9u
XNB3 nb1 nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPB3 nb1 nb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XNB4 nb2 nb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
XPB4 nb2 nb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=5.36u ps=8.04u
XNB5 nb3 nb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=6.36u ps=9.54u
XPB5 nb3 nb2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.4p as=4.25p pd=12.7u ps=15.9u
XNB6 drvb nb3 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 ad=3.74p as=4.68p pd=13.7u ps=17.2u
XPB6 drvb nb3 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=16 ad=7.48p as=8.42p pd=27.4u ps=30.9u

* coupling to the switch gates
* the bottom plate faces the driver and carries the plate parasitic
XCP lop drvb cap_cmim w=20u l=20u
XCN lon drva cap_cmim w=20u l=20u
CBP drvb vss 20f
CBN drva vss 20f
CTP lop vss 4f
CTN lon vss 4f
XRP lop vref vss rhigh w=0.5u l=4u b=0
XRN lon vref vss rhigh w=0.5u l=4u b=0

* gate bias
* a diode-connected minimum-length device sets the gate level, so the level tracks the switch threshold and not vdd
* XNM copies 30 uA from the ibias diode (w=4u l=1u at 50 uA), and XPM scales it to 45 uA
* XNR runs at 90 uA/um, which puts the level about 0.85 V above vss at ss, so the slow
* corners keep the switches under 100 ohm while ff_cold stays under 1.45 V at the gate
XNM pm vbn vss vss sg13_lv_nmos w=2.4u l=1u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XPD pm pm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPM vref pm vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XNR vref vref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCR vref vss cap_cmim w=30u l=30u
.ends sakmix_lobuf
