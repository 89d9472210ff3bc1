* stand-ins for sakmix_gm with known elements, for the tests of benches/gm.sp

* a linear transconductor: 100 ohm input, 40 mS into x, x held at 0.5 V through 1.5 kohm, 300 fF at x,
* 2 pF to xp, and 1 mA drawn from vdd; ibias sinks its 50 uA through 1 kohm
.subckt gm_linear rf_in xp ibias vbn vdd vss
rin rf_in vss 100
gm vss x rf_in vss 40m
rx x xdc 1.5k
vxdc xdc vss 0.5
cx x vss 300f
cc x xp 2p
rdraw vdd vss 1.2k
rbias ibias vss 1k
rvbn vbn vss 1k
* every device saturated, its drain at the far rail of a supply of its own, which the power figure leaves out
vdev dev vss 1.2
xmp1 vss gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 vss gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
vgp gp dev -0.6
xmn2 dev gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn1 dev gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
vgn gn vss 0.6
.ends gm_linear

* the same, with both cascodes in triode and both input devices saturated
.subckt gm_cascodes_triode rf_in xp ibias vbn vdd vss
rin rf_in vss 100
gm vss x rf_in vss 40m
rx x xdc 1.5k
vxdc xdc vss 0.5
cx x vss 300f
cc x xp 2p
rdraw vdd vss 1.2k
rbias ibias vss 1k
rvbn vbn vss 1k
* gates 0.8 V from their sources; the cascodes' drains sit 20 mV from their sources
vdev dev vss 1.2
xmp1 vss gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 dp gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
vgp gp dev -0.8
vdp dp dev -0.02
xmn2 dn gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn1 dev gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
vgn gn vss 0.8
vdn dn vss 0.02
.ends gm_cascodes_triode

* the linear transconductor behind a 50 ohm, 1 pF input, whose return loss falls with frequency
.subckt gm_shunt_rc rf_in xp ibias vbn vdd vss
rin rf_in vss 50
cin rf_in vss 1p
gm vss x rf_in vss 40m
rx x xdc 1.5k
vxdc xdc vss 0.5
cx x vss 300f
cc x xp 2p
rdraw vdd vss 1.2k
rbias ibias vss 1k
rvbn vbn vss 1k
vdev dev vss 1.2
xmp1 vss gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 vss gp dev dev sg13_lv_pmos w=1u l=0.13u ng=1
vgp gp dev -0.6
xmn2 dev gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn1 dev gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
vgn gn vss 0.6
.ends gm_shunt_rc
