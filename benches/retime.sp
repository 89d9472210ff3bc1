* sakmix_retime with the co-simulated sequencer, driving the core

.param range_hi=1
.param fclk={range_hi > 0.5 ? 600e6 : 300e6}
.param tclk={1/fclk}

vsup vdd 0 {vdd}
vgnd vss 0 0
vretime vdd_rt 0 {vdd}

* the switch channels are fed through 1 ohm and 100 pF, because an ideal
* source on them stops the transient with a timestep too small
vcm vcm_src 0 0.35
rcm vcm_src vcm 1
ccm vcm vss 100p

* clock, reset and range
vclk clk_src 0 pulse(0 {vdd} 0.3n 40p 40p {tclk/2-40p} {tclk})
xclk_drv clk clk_src vdd vss sg13g2_buf_2
vrst rst_src 0 pwl(0 0 5.2n 0 5.25n {vdd})
vrange range_src 0 {range_hi*vdd}

* sequencer
abridge_in [clk rst_src range_src] [clk_d rst_d range_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [clk_d rst_d range_d] [en_d ph3_d ph2_d ph1_d ph0_d] seq
.model seq d_cosim simulation="$ROOT/build/cosim/sakmix_seq_cosim.so" delay=1p
adelay_en en_d en_dly seq_out
adelay_ph3 ph3_d ph3_dly seq_out
adelay_ph2 ph2_d ph2_dly seq_out
adelay_ph1 ph1_d ph1_dly seq_out
adelay_ph0 ph0_d ph0_dly seq_out
.model seq_out d_buffer(rise_delay={seq_delay_ns*1n} fall_delay={seq_delay_ns*1n} input_load=1f)
abridge_out [en_dly ph3_dly ph2_dly ph1_dly ph0_dly] [en_a ph3_a ph2_a ph1_a ph0_a] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f)
xbuf_en adc_en en_a vdd vss sg13g2_buf_1
xbuf_ph0 ph0 ph0_a vdd vss sg13g2_buf_1
xbuf_ph1 ph1 ph1_a vdd vss sg13g2_buf_1
xbuf_ph2 ph2 ph2_a vdd vss sg13g2_buf_1
xbuf_ph3 ph3 ph3_a vdd vss sg13g2_buf_1

xdut clk ph0 ph1 ph2 ph3 adc_en int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 adc_clk vdd_rt vss sakmix_retime

* the drawn core as its load, so each control sees the gates of its switches
* and the wiring of the extraction; the switches sit at their working levels,
* with X at vcm, the lo switches on and the read buses on the followers' gates
vlo lo_on 0 {vdd}
vrng range_hi 0 {range_hi*vdd}
xcore vcm lo_on lo_on int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss sakmix_core
* follower gate, 40 um by 0.13 um
cread_p read_p vss 60f
cread_n read_n vss 60f

* wire from the retime drivers to the core, as in the top cell
cwi0 int0 vss 40f
cwi1 int1 vss 40f
cwi2 int2 vss 40f
cwi3 int3 vss 40f
cwb0 bpv0 vss 40f
cwb1 bpv1 vss 40f
cwb2 bpv2 vss 40f
cwb3 bpv3 vss 40f
cwd0 rd0 vss 40f
cwd1 rd1 vss 40f
cwd2 rd2 vss 40f
cwd3 rd3 vss 40f
cwr0 rst0 vss 40f
cwr1 rst1 vss 40f
cwr2 rst2 vss 40f
cwr3 rst3 vss 40f

* the adc input is not specified yet
cadc adc_clk vss 50f

* reltol 1e-3 moved the skew at tt by 0.02 ps and the smallest gap by 0.2 ps against 1e-4, in a third of the time
.tran 10p 40n
.option method=gear reltol=1e-3

.include benches/retime_measure.inc
.end
