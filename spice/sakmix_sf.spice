* sakmix source followers

.subckt sakmix_sf read_p read_n out_p out_n vbn vdd vss

* bias, 50 uA copied from the ibias diode
XMB nb vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPB nb nb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.65p as=2.65p pd=16.06u ps=16.06u
CWNB nb vss 10f

* current sources, 125 uA each
* long channel for output resistance
* a rising output is driven by this source alone, and at 100 uA it was still 0.5 mV short 2 ns into the read at ss_hot
XPCP out_p nb vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.375p as=5.375p pd=31.33u ps=31.33u
XPCN out_n nb vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.375p as=5.375p pd=31.33u ps=31.33u

* followers, each in its own n-well tied to its source
* 100u at 125 uA keeps Vsg near 0.53 V at ss_cold; a wider follower loads the read bus with its gate-drain overlap,
* about 0.4 fF per um, and 100u against 60u costs about 3 % of the read gain
XPFP vss read_p out_p out_p sg13_lv_pmos w=100u l=0.13u ng=20 ad=20.833p as=20.833p pd=120.83u ps=120.83u
XPFN vss read_n out_n out_n sg13_lv_pmos w=100u l=0.13u ng=20 ad=20.833p as=20.833p pd=120.83u ps=120.83u
CWOP out_p vss 20f
CWON out_n vss 20f
.ends sakmix_sf
