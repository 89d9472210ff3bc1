* sakmix_retime: phase register and switch-control drivers

.subckt sakmix_retime_inv a y vdd vss wn=0.5u wp=1u ng=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u*ng} ps={wn+0.6u*ng}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u*ng} ps={wp+0.6u*ng}
.ends sakmix_retime_inv

.subckt sakmix_retime_nand2 a b y vdd vss wn=1u wp=1u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_nand2

.subckt sakmix_retime_nor2 a b y vdd vss wn=0.4u wp=1.2u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_nor2

.subckt sakmix_retime_nor3 a b c y vdd vss wn=0.4u wp=1.5u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNC y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPC y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_nor3

.subckt sakmix_retime_nor4 a b c d y vdd vss wn=0.4u wp=3u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNC y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMND y d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMPA p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPC p3 c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPD y d p3 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_nor4

* delay of two long-channel inverters, which holds RD on after adc_clk rises
.subckt sakmix_retime_dly a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XMP1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
XMN2 y m vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XMP2 y m vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.18p as=0.18p pd=1.2u ps=1.2u
.ends sakmix_retime_dly

* delay of two inverters of 0.3 um length, which gives the read more time before adc_clk
.subckt sakmix_retime_adc_dly a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMP1 m a vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMN2 y m vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMP2 y m vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends sakmix_retime_adc_dly

* y = not (a1 and a2 or b)
.subckt sakmix_retime_aoi21 a1 a2 b y vdd vss wn=0.6u wp=1.2u
XMNA1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNA2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMPA1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPA2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_aoi21

* y = not (a1 and a2 or b or c), with a strong pull-down through a1 and a2
.subckt sakmix_retime_aoi211 a1 a2 b c y vdd vss wn=2u wp=1u
XMNA1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNA2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.3u*wn} as={0.3u*wn} pd={wn+0.6u} ps={wn+0.6u}
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMNC y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMPA1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPA2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPB p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
XMPC y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.3u*wp} as={0.3u*wp} pd={wp+0.6u} ps={wp+0.6u}
.ends sakmix_retime_aoi211

.subckt sakmix_retime_tg a b n p vdd vss
XMN a n b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
XMP a p b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=0.9u ps=0.9u
.ends sakmix_retime_tg

* rising-edge flip-flop, q follows d, held follows the master latch
.subckt sakmix_retime_dff d ck cb q held vdd vss
Xmaster d m1 cb ck vdd vss sakmix_retime_tg
Xm2 m1 m2 vdd vss sakmix_retime_inv wn=0.3u wp=0.6u
Xheld m2 held vdd vss sakmix_retime_inv wn=0.3u wp=0.6u
Xmasterfb held m1 ck cb vdd vss sakmix_retime_tg
Xslave m2 s1 ck cb vdd vss sakmix_retime_tg
Xq s1 q vdd vss sakmix_retime_inv wn=0.7u wp=1.4u
Xqb q qb vdd vss sakmix_retime_inv wn=0.3u wp=0.6u
Xslavefb qb s1 cb ck vdd vss sakmix_retime_tg
.ends sakmix_retime_dff

* controls of one capacitor; q is its own retimed phase, next that of the
* capacitor after it, and the feedback from the loaded nets keeps the switches
* of one capacitor from overlapping; previous_rd is the read of the capacitor
* before it, which must be off before this one reads
* each driver sees its switch gates in both paths, about 0.2 pF of wire in
* the drawn core's extraction and 40 fF between the blocks: by estimate
* 0.73 pF on INT and BPV, 0.6 pF on RST and 0.37 pF on RD
.subckt sakmix_retime_ctrl ck q next next_held previous_rd int bpv rd rst vdd vss

* bpv falls on the clock edge that raises next, which is the sampling edge
* the edge is taken from ck through three wide stages rather than through the
* register, because the sampling skew between capacitors is set by mismatch
* 16u pulls 0.73 pF down in 0.12 ns (10 to 90 %) at ss_cold
Xbpv_gate ck next_held next rd bpv_a vdd vss sakmix_retime_aoi211 wn=4u wp=1u
Xbpv_pre bpv_a bpv_b vdd vss sakmix_retime_inv wn=2u wp=12u ng=2
Xbpv_out bpv_b bpv vdd vss sakmix_retime_inv wn=16u wp=8u ng=4

* int holds until bpv is off
* next_held is next as kept by the master latch of its register, which stays
* high for at least half a clock period after the sampling edge
* 8u and 16u move 0.73 pF in 0.25 to 0.29 ns (10 to 90 %) at ss_cold, so RD
* waits little for INT
Xint_hold next_held bpv q int_hold_n vdd vss sakmix_retime_aoi21
Xint_gate int_hold_n rst int_a vdd vss sakmix_retime_nor2
Xint_pre int_a int_b vdd vss sakmix_retime_inv wn=1.5u wp=3u
Xint_out int_b int vdd vss sakmix_retime_inv wn=8u wp=16u ng=4

* rd waits for int, bpv and rst of its capacitor and for the read before it
* to be off, so two stacks never share the bus
* rd falls after next through a delay, so the bus holds for the adc for 0.45
* to 0.90 ns (ff_cold to ss_cold) after adc_clk rises on the same clock edge;
* rd rises on rd_free, which comes later than the delayed next
* 4u and 8u swing 0.37 pF in 0.31 to 0.36 ns (10 to 90 %) at ss_cold, so all
* three read switches close together and the stack settles on the bus early
Xrd_free int bpv rst previous_rd rd_free vdd vss sakmix_retime_nor4
Xrd_next next next_late vdd vss sakmix_retime_dly
Xrd_gate next_late rd_free rd_n vdd vss sakmix_retime_nand2 wn=2u wp=2u
Xrd_out rd_n rd vdd vss sakmix_retime_inv wn=4u wp=8u ng=2

* rst waits for int and rd to be off
Xrst_idle q next rst_idle vdd vss sakmix_retime_nor2
Xrst_free int rd rst_free vdd vss sakmix_retime_nor2
Xrst_gate rst_idle rst_free rst_n vdd vss sakmix_retime_nand2 wn=2u wp=2u
* 6u and 12u swing 0.6 pF in 0.33 ns (10 to 90 %) at ss_cold
Xrst_out rst_n rst vdd vss sakmix_retime_inv wn=6u wp=12u ng=4
.ends sakmix_retime_ctrl

.subckt sakmix_retime clk ph0 ph1 ph2 ph3 adc_en int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 adc_clk vdd vss

* clock buffer
Xclk_in clk cb vdd vss sakmix_retime_inv wn=1u wp=2u
Xclk_buf cb ck vdd vss sakmix_retime_inv wn=2u wp=5u

* phase register
Xreg0 ph0 ck cb q0 held0 vdd vss sakmix_retime_dff
Xreg1 ph1 ck cb q1 held1 vdd vss sakmix_retime_dff
Xreg2 ph2 ck cb q2 held2 vdd vss sakmix_retime_dff
Xreg3 ph3 ck cb q3 held3 vdd vss sakmix_retime_dff

Xctrl0 ck q0 q1 held1 rd3 int0 bpv0 rd0 rst0 vdd vss sakmix_retime_ctrl
Xctrl1 ck q1 q2 held2 rd0 int1 bpv1 rd1 rst1 vdd vss sakmix_retime_ctrl
Xctrl2 ck q2 q3 held3 rd1 int2 bpv2 rd2 rst2 vdd vss sakmix_retime_ctrl
Xctrl3 ck q3 q0 held0 rd2 int3 bpv3 rd3 rst3 vdd vss sakmix_retime_ctrl

* adc clock gate
* the enable is latched while clk is low, so adc_clk only ever passes whole
* high phases of clk
Xreg_en adc_en ck cb en_q en_held vdd vss sakmix_retime_dff
Xlatch_en en_q en_l1 cb ck vdd vss sakmix_retime_tg
Xlatch_inv en_l1 en_l_n vdd vss sakmix_retime_inv wn=0.3u wp=0.6u
Xlatch_fb en_l_n en_l vdd vss sakmix_retime_inv wn=0.3u wp=0.6u
Xlatch_hold en_l en_l1 ck cb vdd vss sakmix_retime_tg
Xadc_gate cb en_l_n adc_a vdd vss sakmix_retime_nor2 wn=0.5u wp=2u
Xadc_pre adc_a adc_b vdd vss sakmix_retime_inv wn=0.5u wp=1u
* the stacked read and the followers settle with about 0.27 ns at ss_hot, so adc_clk waits
* a little longer than the clock edge; RD still falls well after it
Xadc_dly adc_b adc_c vdd vss sakmix_retime_adc_dly
Xadc_out adc_c adc_clk vdd vss sakmix_retime_inv wn=1u wp=2u
.ends sakmix_retime
