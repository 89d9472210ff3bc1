* sakmix source followers

.subckt sakmix_sf read_p read_n out_p out_n vbn vdd vss

* bias, 50 uA copied from the ibias diode
XMB nb vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPB nb nb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.06u ps=16.06u
CWNB nb vss 10f

* current sources, 100 uA each
* long channel for output resistance
XPCP out_p nb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.3p as=4.3p pd=25.05u ps=25.05u
XPCN out_n nb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.3p as=4.3p pd=25.05u ps=25.05u

* followers, each in its own n-well tied to its source
* 60u at 100 uA keeps Vsg near 0.55 V at ss_cold, which leaves the current source 0.36 V;
* a wider follower loads the read bus with its gate-drain overlap, about 0.4 fF per um
XPFP vss read_p out_p out_p sg13_lv_pmos w=60u l=0.13u ng=12 ad=12.5p as=12.5p pd=72.5u ps=72.5u
XPFN vss read_n out_n out_n sg13_lv_pmos w=60u l=0.13u ng=12 ad=12.5p as=12.5p pd=72.5u ps=72.5u
CWOP out_p vss 20f
CWON out_n vss 20f
.ends sakmix_sf
