* sakmix sampler core

.subckt sakmix_core xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss

* lo switches
* 19.8u stays under 100 ohm at ss_hot with the gate level that sakmix_lobuf gives and Y at 0.35 V
XLOP xp lop yp vss sg13_lv_nmos w=19.8u l=0.13u ng=6 ad=4.26p as=4.26p pd=25.38u ps=25.38u
XLON xp lon yn vss sg13_lv_nmos w=19.8u l=0.13u ng=6 ad=4.26p as=4.26p pd=25.38u ps=25.38u

* low-range leak match
* at 1.2 GHz this capacitor carries about as much charge between the paths as Cp does at 2.4 GHz, so both ranges leak alike
* it is about 30 % above Cp, which also makes up for the transconductor's roll-off from 1.2 to 2.4 GHz
* its bottom plate faces the switch, where its plate parasitic adds only in series when the switch is off
XCLR xp xl cap_cmim w=10u l=10u
XMLR xl range_lo vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.65p as=2.65p pd=16.06u ps=16.06u
XMRN range_lo range_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP range_lo range_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* history capacitors, two of about 8 pF a path
XCHP1 yp vss cap_cmim w=73u l=73u
XCHP2 yp vss cap_cmim w=73u l=73u
XCHN1 yn vss cap_cmim w=73u l=73u
XCHN2 yn vss cap_cmim w=73u l=73u

* rotating capacitors
XS0P yp read_p int0 bpv0 rd0 rst0 vcm vrd vss sakmix_core_slice
XS1P yp read_p int1 bpv1 rd1 rst1 vcm vrd vss sakmix_core_slice
XS2P yp read_p int2 bpv2 rd2 rst2 vcm vrd vss sakmix_core_slice
XS3P yp read_p int3 bpv3 rd3 rst3 vcm vrd vss sakmix_core_slice
XS0N yn read_n int0 bpv0 rd0 rst0 vcm vrd vss sakmix_core_slice
XS1N yn read_n int1 bpv1 rd1 rst1 vcm vrd vss sakmix_core_slice
XS2N yn read_n int2 bpv2 rd2 rst2 vcm vrd vss sakmix_core_slice
XS3N yn read_n int3 bpv3 rd3 rst3 vcm vrd vss sakmix_core_slice

* stack return
* the stack returns above vss, so that a large negative sample lifts no off switch's Vgs far above zero
* the lower leg is 1.65 times as wide, which puts vrd at 0.377 vcm (0.132 V): the charge injected into the
* stacked samples lifts the buses 60 to 80 mV above it in operation, and the followers need the room
XRRT vcm vrd vss rppd w=1u l=20u b=0
XRRB vrd vss vss rppd w=1.65u l=20u b=0
XCRD1 vrd vss cap_cmim w=57.7u l=57.7u
XCRD2 vrd vss cap_cmim w=57.7u l=57.7u

* vcm decoupling, 20 pF
XCVCM1 vcm vss cap_cmim w=57.7u l=57.7u
XCVCM2 vcm vss cap_cmim w=57.7u l=57.7u
XCVCM3 vcm vss cap_cmim w=57.7u l=57.7u
XCVCM4 vcm vss cap_cmim w=57.7u l=57.7u
.ends sakmix_core

* one rotating capacitor of one path, four 2 pF segments
.subckt sakmix_core_slice y bus int bpv rd rst vcm vrd vss
XC1 t1 b1 cap_cmim w=36.4u l=36.4u
XC2 t2 b2 cap_cmim w=36.4u l=36.4u
XC3 t3 b3 cap_cmim w=36.4u l=36.4u
XC4 t4 b4 cap_cmim w=36.4u l=36.4u

* integrate
* half the width of a 4 pF half's switches, so int and bpv of about 340 ohm each charge 2 pF as fast as before
XINT1 t1 int y vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XINT2 t2 int y vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XINT3 t3 int y vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XINT4 t4 int y vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XBPV1 b1 bpv vcm vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XBPV2 b2 bpv vcm vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XBPV3 b3 bpv vcm vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XBPV4 b4 bpv vcm vss sg13_lv_nmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u

* reset
XRST1 t1 rst vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=4.55p as=4.55p pd=26.82u ps=26.82u
XRST2 t2 rst vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=4.55p as=4.55p pd=26.82u ps=26.82u
XRST3 t3 rst vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=4.55p as=4.55p pd=26.82u ps=26.82u
XRST4 t4 rst vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=4.55p as=4.55p pd=26.82u ps=26.82u

* stacked read, segment 1 on vrd up to segment 4 on the bus
* the bus charges through 0.5 pF in series with about 0.1 pF and settles ahead of the follower, so one finger each keeps the middle nodes light
XRD0 b1 rd vrd vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRD1 t1 rd b2 vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRD2 t2 rd b3 vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRD3 t3 rd b4 vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRD4 t4 rd bus vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends sakmix_core_slice
