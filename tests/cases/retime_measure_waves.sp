* ideal control waveforms with known gaps, skew, adc_clk rate and power
* edges are 40 ps linear ramps, so a falling edge crosses 0.75 V 15 ps after
* it starts and a rising edge 25 ps after it starts; on rd, whose level is
* 0.3 V, a falling edge crosses 30 ps and a rising edge 10 ps after it starts

.param slot=3.3333n
.param rotation={4*slot}
.param t0=2n
.param ramp=40p

* edge delays after each slot boundary
.param rst_off=100p int_on=200p bpv_off=400p int_off=470p rd_on=560p
.param rd_off=300p rst_on=380p bpv_on=350p adc_rise=150p

* shifts of single sampling edges and a switch for a missing rd edge
.param shift0=0 shift1=0 shift2=0 shift3=0
.param rd2_high=1.2

vsup vdd 0 1.2
vretime vdd_rt 0 1.2
rretime vdd_rt 0 3.6k

vclk clk 0 pulse(0 1.2 {t0-ramp/2} {ramp} {ramp} {slot/4-ramp} {slot/2})
vadc adc_clk 0 pulse(0 1.2 {t0+adc_rise-ramp/2} {ramp} {ramp} 1n {slot})

.subckt capacitor_controls int bpv rd rst start=0 shift=0 rd_high=1.2
vint int 0 pulse(0 1.2 {start+int_on} {ramp} {ramp} {slot+int_off-int_on-ramp} {rotation})
vbpv bpv 0 pulse(1.2 0 {start+slot+bpv_off+shift} {ramp} {ramp} {slot+bpv_on-bpv_off-shift-ramp} {rotation})
vrd rd 0 pulse(0 {rd_high} {start+slot+rd_on} {ramp} {ramp} {slot+rd_off-rd_on-ramp} {rotation})
vrst rst 0 pulse(1.2 0 {start+rst_off} {ramp} {ramp} {2*slot+rst_on-rst_off-ramp} {rotation})
.ends capacitor_controls

xcap0 int0 bpv0 rd0 rst0 capacitor_controls start={t0} shift={shift0}
xcap1 int1 bpv1 rd1 rst1 capacitor_controls start={t0+slot} shift={shift1}
xcap2 int2 bpv2 rd2 rst2 capacitor_controls start={t0+2*slot} shift={shift2} rd_high={rd2_high}
xcap3 int3 bpv3 rd3 rst3 capacitor_controls start={t0+3*slot} shift={shift3}

.tran 10p 52n
