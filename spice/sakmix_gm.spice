.subckt sakmix_gm rf_in xp ibias vbn vdd vss

* input termination and gate coupling
XRterm rf_in vss vss rppd w=10u l=1.65u b=0
XCin_n rf_in gn cap_cmim w=110u l=110u
XCin_p rf_in gp cap_cmim w=110u l=110u

* cascoded inverter
* the input devices hold the gate capacitance near 0.9 pF for 10 dB of return loss at 2.4 GHz
* each um of cascode width puts about 0.8 fF on x with its strap, so the cascodes are minimum length and as narrow as their headroom allows
XMn1 sn gn vss vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=49.4p pd=269u ps=279.8u
XMn2 x vcn sn vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=19p pd=96.84u ps=107.6u
XMp2 x vcp sp vdd sg13_lv_pmos w=160u l=0.13u ng=32 ad=30.4p as=32.3p pd=172.2u ps=182.9u
XMp1 sp gp vdd vdd sg13_lv_pmos w=280u l=0.13u ng=56 ad=53.2p as=55.1p pd=301.3u ps=312u

* self bias of the nmos gate, about 150 kohm
XRf x gn vss rhigh w=0.5u l=51u b=0
* Rup pulls the gate about 40 mV above x, which moves x down by as much. The pmos pair
* needs that room at ss_hot, and the nmos pair has it to spare at every corner.
XRup vcn gn vss rhigh w=0.5u l=400u b=0

* output coupling
* Cc in series with the capacitance at x is what x' carries between the paths, so Cc is only
* about twice that capacitance; a larger one costs alias rejection, a smaller one rf current
* CWX is the strap load of the drawn core, 0.16 fF per um of cascode drain (250 um)
CWX x vss 40f
* the bottom plate sits on xp, and Cpar estimates its coupling to the substrate
XCc x xp cap_cmim w=18.6u l=18.6u
Cpar xp vss 12f

* reference diode, vbn mirrors off sg13_lv_nmos w=4u l=1u ng=2 at 50 uA
* ibias and vbn are one net, and Rwire stands for the strap between the two pins
Rwire ibias vbn 1
XMb0 ibias vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* pmos mirror, 100 uA scaled by 25
* 2.5 mA gives 0.55 of the 3.9 mA inverter's gm at 2.4 GHz at every corner
XMb1 gpb vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMpr1 spr gpb vdd vdd sg13_lv_pmos w=11.2u l=0.13u ng=6 ad=2.128p as=2.837p pd=13.48u ps=17.97u
XMpr2 gpb vcp spr vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XRbp gpb gp vss rhigh w=0.5u l=8u b=0

* pmos cascode bias
* Rcp drops about 0.45 V at 25 uA, which sets the drain-source voltage of XMp1
XMb2 vcp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRcp vdd scp vss rppd w=1u l=69u b=0
* each replica runs at the current density of its cascode
XMcp vcp vcp scp vdd sg13_lv_pmos w=1.753u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.62u ps=3.62u

* nmos cascode bias
* Rcn drops about 0.22 V at 25 uA, which sets the drain-source voltage of XMn1
XMpc1 spc gpb vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 ad=0.532p as=1.064p pd=3.56u ps=7.12u
XMpc2 vcn vcp spc vdd sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMcn vcn vcn scn vss sg13_lv_nmos w=0.989u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.02u ps=2.02u
XRcn scn vss vss rppd w=1u l=34u b=0

* cascode gate decoupling
* both gates need tens of pF, because the drain-gate overlap of the cascode otherwise
* moves its gate with x and pulls the output resistance down
XMdn vss vcn vss vss sg13_lv_nmos w=400u l=5u ng=80 ad=76p as=77.5p pd=430.4u ps=441u
XMdp vdd vcp vdd vdd sg13_lv_pmos w=400u l=5u ng=80 ad=76p as=77.5p pd=430.4u ps=441u

.ends
