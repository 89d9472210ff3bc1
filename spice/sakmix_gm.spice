.subckt sakmix_gm rf_in xp ibias vbn vdd vss

* input termination and gate coupling
XRterm rf_in vss vss rppd w=10u l=1.65u b=0
XCin_n rf_in gn cap_cmim w=110u l=110u
XCin_p rf_in gp cap_cmim w=110u l=110u

* cascoded inverter
* each um of cascode width puts about 0.65 fF on x, so the cascodes are minimum length and as narrow as their headroom allows
XMn1 sn gn vss vss sg13_lv_nmos w=600u l=0.13u ng=120 ad=114p as=115.5p pd=645.6u ps=656.2u
XMn2 x vcn sn vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.9p pd=107.6u ps=118.4u
XMp2 x vcp sp vdd sg13_lv_pmos w=220u l=0.13u ng=44 ad=41.8p as=43.7p pd=236.7u ps=247.5u
XMp1 sp gp vdd vdd sg13_lv_pmos w=780u l=0.13u ng=156 ad=148.2p as=149.7p pd=839.3u ps=849.9u

* self bias of the nmos gate, about 150 kohm
XRf x gn vss rhigh w=0.5u l=51u b=0

* output coupling
* Cc in series with the capacitance at x is what x' carries between the paths, so Cc is only
* about three times that capacitance; a larger one costs alias rejection, a smaller one rf current
CWX x vss 10f
* the bottom plate sits on xp, and Cpar estimates its coupling to the substrate
XCc x xp cap_cmim w=24u l=24u
Cpar xp vss 20f

* reference diode, vbn mirrors off sg13_lv_nmos w=4u l=1u ng=2 at 50 uA
* ibias and vbn are one net, and Rwire stands for the strap between the two pins
Rwire ibias vbn 1
XMb0 ibias vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* pmos mirror, 100 uA scaled by 39
* 3.9 mA holds 18 dB of gain at ss_hot, where the gm at 2.4 GHz falls to 40 mS at 2.6 mA
XMb1 gpb vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMpr1 spr gpb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
XMpr2 gpb vcp spr vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XRbp gpb gp vss rhigh w=0.5u l=8u b=0

* pmos cascode bias
* Rcp drops about 0.4 V at 25 uA, which sets the drain-source voltage of XMp1
XMb2 vcp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRcp vdd scp vss rppd w=1u l=60.5u b=0
* each replica runs at the current density of its cascode
XMcp vcp vcp scp vdd sg13_lv_pmos w=1.47u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.62u ps=3.62u

* nmos cascode bias
* Rcn drops about 0.19 V at 25 uA, which sets the drain-source voltage of XMn1
XMpc1 spc gpb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMpc2 vcn vcp spc vdd sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMcn vcn vcn scn vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.02u ps=2.02u
XRcn scn vss vss rppd w=1u l=29.5u b=0

* cascode gate decoupling
* both gates need tens of pF, because the drain-gate overlap of the cascode otherwise
* moves its gate with x and pulls the output resistance below 1.4 kohm
XMdn vss vcn vss vss sg13_lv_nmos w=400u l=5u ng=80 ad=76p as=77.5p pd=430.4u ps=441u
XMdp vdd vcp vdd vdd sg13_lv_pmos w=400u l=5u ng=80 ad=76p as=77.5p pd=430.4u ps=441u

.ends
