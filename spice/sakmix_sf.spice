* sakmix source followers

.subckt sakmix_sf read_p read_n out_p out_n vbn vdd vss

* bias, 50 uA copied from the ibias diode
XMB nb vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPB nb nb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.06u ps=16.06u
CWNB nb vss 10f

* current sources, 150 uA each
* long channel for output resistance
XPCP out_p nb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=6.45p as=6.45p pd=37.58u ps=37.58u
XPCN out_n nb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=6.45p as=6.45p pd=37.58u ps=37.58u

* followers, each in its own n-well tied to its source
* 40u keeps Vsg near 0.58 V at 150 uA and ss_cold, which leaves the current source 0.32 V
XPFP vss read_p out_p out_p sg13_lv_pmos w=40u l=0.13u ng=8 ad=8.35p as=8.35p pd=48.34u ps=48.34u
XPFN vss read_n out_n out_n sg13_lv_pmos w=40u l=0.13u ng=8 ad=8.35p as=8.35p pd=48.34u ps=48.34u
CWOP out_p vss 20f
CWON out_n vss 20f
.ends sakmix_sf
