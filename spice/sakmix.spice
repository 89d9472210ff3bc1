* sakmix top level

.subckt sakmix rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd vss

* rf path
XGM rf_in xp ibias vbn vdd vss sakmix_gm
XCORE xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd vss sakmix_core
XSF read_p read_n out_p out_n vbn vdd vss sakmix_sf

* estimated wires between the blocks
* lo gates run from the buffer's coupling capacitors to the switches beside X'
CWLOP lop vss 10f
CWLON lon vss 10f
* controls run from the retime drivers across the capacitor bank, about 200 um each
CWI0 int0 vss 40f
CWI1 int1 vss 40f
CWI2 int2 vss 40f
CWI3 int3 vss 40f
CWB0 bpv0 vss 40f
CWB1 bpv1 vss 40f
CWB2 bpv2 vss 40f
CWB3 bpv3 vss 40f
CWD0 rd0 vss 40f
CWD1 rd1 vss 40f
CWD2 rd2 vss 40f
CWD3 rd3 vss 40f
CWR0 rst0 vss 40f
CWR1 rst1 vss 40f
CWR2 rst2 vss 40f
CWR3 rst3 vss 40f

* lo and clocks
XLO lo_in lop lon lo_clk vbn vdd vss sakmix_lobuf
XDIV lo_clk clk vdd vss sakmix_div4
XRT clk ph0 ph1 ph2 ph3 adc_en int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 adc_clk vdd vss sakmix_retime

* rotation sequencer
* the co-simulated rtl has zero delay, so its outputs are held back by the corner's clock-to-output delay
ASEQIN [clk rst_n range_hi] [clk_d rst_d range_d] sakmix_seq_in
.model sakmix_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ASEQ [clk_d rst_d range_d] [en_d ph3_d ph2_d ph1_d ph0_d] sakmix_seq_rtl
.model sakmix_seq_rtl d_cosim simulation="$ROOT/build/cosim/sakmix_seq_cosim.so" delay=1p
ADLYEN en_d en_q sakmix_seq_delay
ADLY3 ph3_d ph3_q sakmix_seq_delay
ADLY2 ph2_d ph2_q sakmix_seq_delay
ADLY1 ph1_d ph1_q sakmix_seq_delay
ADLY0 ph0_d ph0_q sakmix_seq_delay
.model sakmix_seq_delay d_buffer(rise_delay={seq_delay_ns*1n} fall_delay={seq_delay_ns*1n} input_load=1f)
ASEQOUT [en_q ph3_q ph2_q ph1_q ph0_q] [en_a ph3_a ph2_a ph1_a ph0_a] sakmix_seq_out
.model sakmix_seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f)

* sequencer output cells
XBEN adc_en en_a vdd vss sg13g2_buf_1
XBP0 ph0 ph0_a vdd vss sg13g2_buf_1
XBP1 ph1 ph1_a vdd vss sg13g2_buf_1
XBP2 ph2 ph2_a vdd vss sg13g2_buf_1
XBP3 ph3 ph3_a vdd vss sg13g2_buf_1
.ends sakmix
