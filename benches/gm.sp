* sakmix_gm transconductance, output resistance and input match
.include spice/sakmix_gm.spice

* signal path with the sampler load on xp
vsup vdd 0 {vdd}
iba vdd iba 50u
vrf src 0 dc 0 ac 1
rsrc src rfa 50
xa rfa xpa iba vbna vdd 0 sakmix_gm
cxpa xpa 0 50f
rswa xpa ya 100
vya ya 0 0.35

* second copy with xp held, for the admittance at x
vsupb vddb 0 {vdd}
ibb vddb ibb 50u
rsrcb rfb 0 50
xb rfb xpb ibb vbnb vddb 0 sakmix_gm
vxpb xpb 0 0.35
iinj 0 xb.x dc 0 ac 0

.control
op
let vx = v(xa.x)
* power counts the 50 uA reference too, since iba draws it from vsup
let power_mw = -1e3 * vdd * i(vsup)
print vx power_mw

* saturation margin, vds less vdsat, of each inverter device
* the margins read device operating points, so they need the schematic netlist
let saturation_margin_cascode_mv = 1e3 * (@n.xa.xmp2.nsg13_lv_pmos[vds] - @n.xa.xmp2.nsg13_lv_pmos[vdss])
print saturation_margin_cascode_mv
let saturation_margin_cascode_mv = 1e3 * (@n.xa.xmn2.nsg13_lv_nmos[vds] - @n.xa.xmn2.nsg13_lv_nmos[vdss])
print saturation_margin_cascode_mv
let saturation_margin_input_mv = 1e3 * (@n.xa.xmp1.nsg13_lv_pmos[vds] - @n.xa.xmp1.nsg13_lv_pmos[vdss])
print saturation_margin_input_mv
let saturation_margin_input_mv = 1e3 * (@n.xa.xmn1.nsg13_lv_nmos[vds] - @n.xa.xmn1.nsg13_lv_nmos[vdss])
print saturation_margin_input_mv

* rf drive: gain into the held node and match
ac lin 24 100meg 2.4g
let gmag = 1e3 * mag(i(vya) / v(rfa))
let s11 = db(2 * v(rfa) - 1)
meas ac gm_ms find gmag at=100meg
meas ac gm_1g2_ms find gmag at=1.2g
meas ac gm_2g4_ms find gmag at=2.4g
meas ac s11_db find s11 at=2.4g
let return_loss = -s11
meas ac return_loss_db find return_loss at=2.4g
meas ac return_loss_low_db find return_loss at=1.2g

* current into x, less what leaves through the coupling capacitor
alter vrf acmag = 0
alter iinj acmag = 1
ac lin 24 100meg 2.4g
let yx = (1 - i(vxpb)) / v(xb.x)
let rx = 1e-3 / real(yx)
let cx = 1e15 * imag(yx) / (2 * pi * frequency)
meas ac rp_kohm find rx at=100meg
meas ac rp_2g4_kohm find rx at=2.4g
meas ac cx_ff find cx at=2.4g
meas ac cx_100m_ff find cx at=100meg
.endc
.end
