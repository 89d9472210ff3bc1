* stand-ins with known values for the decks of benches/params.py, under the names that the decks instantiate

* a memoryless transconductor: -20 mS and +0.4 A/V3 into x', 1 kohm and 200 fF at x', 50 ohm at the port
.subckt sakmix_gm rf_in xp ibias vbn vdd vss
rterm rf_in vss 50
bgm xp vss i = 20m*v(rf_in) - 0.4*v(rf_in)*v(rf_in)*v(rf_in)
* rp is ac-coupled, as the real transconductor is through Cc, so that x' has no dc path
rp xp xmid 1k
cblock xmid vss 1n
cp xp vss 200f
rbias ibias vbn 1
rdiode vbn vss 10k
.ends sakmix_gm

* lo switches of 50 ohm with the gate at 1.2 V and 45 ohm at 1.3 V, Ch of 16 pF and 16.5 pF, Cr of 8.0 to 8.3 pF on the + path and 7.6 to 7.9 pF on the - path,
* and read buses of 60 fF and 70 fF; each capacitor reads alone, unstacked, from vrd onto its bus
.subckt sakmix_core xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss
* behavioural conductances stand in for switches, since ngspice takes a sw switch as open in ac
blop xp yp i = v(xp, yp)*max(v(lop) - 0.3, 0)/45
blon xp yn i = v(xp, yn)*max(v(lon) - 0.3, 0)/45
chp yp vss 16p
chn yn vss 16.5p
xs0p yp read_p int0 bpv0 rd0 rst0 vcm vrd vss params_slice cr=8.0p
xs1p yp read_p int1 bpv1 rd1 rst1 vcm vrd vss params_slice cr=8.1p
xs2p yp read_p int2 bpv2 rd2 rst2 vcm vrd vss params_slice cr=8.2p
xs3p yp read_p int3 bpv3 rd3 rst3 vcm vrd vss params_slice cr=8.3p
xs0n yn read_n int0 bpv0 rd0 rst0 vcm vrd vss params_slice cr=7.6p
xs1n yn read_n int1 bpv1 rd1 rst1 vcm vrd vss params_slice cr=7.7p
xs2n yn read_n int2 bpv2 rd2 rst2 vcm vrd vss params_slice cr=7.8p
xs3n yn read_n int3 bpv3 rd3 rst3 vcm vrd vss params_slice cr=7.9p
cbusp read_p vss 60f
cbusn read_n vss 70f
* a stiff stack return, so that each read's known answer is the plain charge share
vrt vrd vss 0.175
.ends sakmix_core

.subckt params_slice y bus int bpv rd rst vcm vrd vss cr=8p
bint y top i = v(y, top)*v(int)/24
bbpv bottom vcm i = v(bottom, vcm)*v(bpv)/24
brst top vcm i = v(top, vcm)*v(rst)/24
brdl bottom vrd i = v(bottom, vrd)*v(rd)/24
brdu top bus i = v(top, bus)*v(rd)/24
c1 top bottom {cr}
.ends params_slice

* followers of gain 0.9
.subckt sakmix_sf read_p read_n out_p out_n vbn vdd vss
ep out_p vss read_p vss 0.9
en out_n vss read_n vss 0.9
.ends sakmix_sf
