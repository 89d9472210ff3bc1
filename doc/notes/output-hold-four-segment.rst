Output hold with the four-segment read
======================================

Symptom
-------

The row output_hold asks that out_p - out_n hold within 0.1 % of the output
tone for at least 100 ps after each rising edge of adc_clk. The two-half read
held it with 128.7 ps at ss_cold and 291.6 ps at ss_hot. With the
four-segment read, ``signoff sim signoff/sakmix.toml conversion --corner C``
(extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Design
     - ss_cold
     - ss_hot
   * - four segments, followers 60 um at 100 uA, vrd 0.175 V
     - 39.6 ps
     - 20.4 ps
   * - followers 80 um at 125 uA, vrd 0.140 V
     - 137.7 ps
     - 32.4 ps (32 of 64 edges short)
   * - n path mirrored on the p path, followers 100 um, vrd 0.132 V
     - 76.9 ps (1 of 64 edges short)
     - 37.9 ps (29 of 64 edges short)
   * - as above, adc_clk held back by about 0.22 ns
     - 44.9 ps (9 of 64 edges short)
     - 184.8 ps
   * - as above, control lines grouped by capacitor
     - 398.4 ps
     - 212.4 ps

At ss_hot the output was still settling when adc_clk rose, and holding adc_clk
back by about 0.22 ns cleared it. The rest of this note covers ss_cold, where
the short edges were every fourth edge of both ranges, edges 1, 13, 17, 21 and
29 of the high range (58, 57, 45, 89 and 88 ps) and 1, 13, 17 and 29 of the
low range (55, 59, 57 and 58 ps). Every other edge held 380 ps or more.

Cause
-----

The short edges end the reads of capacitor 3. The edge that ends the read of
capacitor k - 1 follows the sampling edge of capacitor k, where BPV k falls
about 0.14 ns before adc_clk rises. The control lines crossed the bank in
metal3 grouped by function (int0 to int3, bpv0 to bpv3, rst0 to rst3, rd0 to
rd3), so bpv k ran beside bpv k - 1 and bpv0 beside int3, with 85 fF between
neighbours in the extraction. The falling bpv k therefore pulled a low control
line of the capacitor being read below vss. That line drives the gates of
eight switches (four in each path) with one side on the stack's plates, and as
it recovered it lifted both stacks, and with them both read buses, in common
mode after the edge.

The followers do not answer a common-mode step alike. At the first short edge
of the high range, read_p and read_n rose by 2.8 and 2.6 mV within 0.2 ns of
the edge, while out_p rose by 0.83 mV and out_n by 0.93 mV. The follower with
the higher output rose less, which fits the smaller headroom of its current
source (0.32 V against 0.38 V at that edge). The step thus reaches
out_p - out_n with a size and sign that follow the signal.

.. list-table:: Control line pulled at the sampling edge, ss_cold, high range
   :header-rows: 1

   * - Capacitor read
     - Line pulled
     - Dip
     - Bus common-mode rise in 0.3 ns
     - out_p - out_n in 0.3 ns
   * - 3
     - int3 (8 um driver)
     - 51 mV
     - 2.8 mV
     - -0.099 mV
   * - 0, 1, 2
     - bpv0, bpv1, bpv2 (16 um drivers)
     - 27 to 28 mV
     - 1.2 to 1.4 mV
     - -0.025 to -0.033 mV

Every read was disturbed, but the INT driver is half as wide as the BPV
driver, so only capacitor 3 crossed the 0.068 mV limit (0.1 % of the 68 mV
tone) within 100 ps.

The figures above and below come from a copy of the conversion bench's
high-range deck at ss_cold on the extracted core, run to 126 ns with the
controls, buses, vrd, vcm, Y and every middle node saved (16 edges of the
record, two of them short). In copies of that deck whose extracted netlist
had chosen coupling capacitors moved from the aggressor to vss, the two short
edges held:

.. list-table:: Coupling removed from the extracted core, ss_cold, high range
   :header-rows: 1

   * - Coupling moved to vss
     - Edges 1 and 13
   * - none
     - 65 ps
   * - Y to every stack node and bus (58 capacitors)
     - 55 and 65 ps
   * - vcm and vrd to every stack node and bus (100 capacitors)
     - 65 ps
   * - every control line to every stack node and bus (476 capacitors, 134 fF)
     - 85 ps
   * - int3 to bpv0 alone (85 fF)
     - 560 ps

The wiring from Y, vcm, vrd and the control lines to the stack is therefore
not the path. The line-to-line coupling between bpv0 and int3 is, and the
dip of int3 fell from 51 mV to 1.1 mV without it. The INT and RST edges that
were first suspected come too late to be the cause. INT k falls 0.48 ns and
RST k + 1 falls 0.42 ns after adc_clk.

Fix
---

The control lines are grouped by capacitor in the bus zone and in the
channel (int k, bpv k, rst k, rd k for k = 0 to 3, from the vss line up to
the shield). bpv k then runs between int k and rst k of its own capacitor,
which is being sampled, and no line of the capacitor being read lies beside
it. The next control edges near a read, INT k falling and RD k - 1 falling,
come 0.48 and 0.69 ns after adc_clk at ss_cold. In the deck copy above, the
regrouped extraction held every one of its 16 edges for 421 ps or more, and
the low controls of the capacitor being read moved by 1.5 mV or less at the
sampling edge.

The regrouping left the middle-node wiring of the eight capacitors equal
within 0.10 fF (node 1, bottom-plate side, 33.25 to 33.35 fF), against
0.03 fF before.

Results
-------

All figures come from the extracted core (``make layout``,
build/layout/sakmix_core_merged.spice) with the other blocks as schematics.
The conversion figures come from
``signoff sim signoff/sakmix.toml conversion --corner C --samples 0``, with
the hold of each edge taken from the run's waveforms by the bench's own
measure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
   * - output_hold, smallest of 64 edges
     - 398.4 ps (low range, edge 28)
     - 212.4 ps (high range, edge 14)
   * - edges 1, 13, 17, 21 and 29, high range
     - 546 to 564 ps
     - 605 to 640 ps
   * - edges 1, 13, 17, 21 and 29, low range
     - 539 to 597 ps
     - 606 to 683 ps
   * - follower_vds_v
     - 0.3088 V
     - 0.3906 V
   * - gain_high_db and gain_low_db
     - 23.27 and 24.48 dB
     - 22.14 and 23.21 dB

Before the change the same command gave 44.87 ps, 0.3089 V and 23.24 and
24.46 dB at ss_cold. ``signoff run signoff/sakmix_core.toml`` on the
regrouped drawing passes DRC and LVS, gives xp_capacitance at most 47.97 fF,
and its planted reset-gate fault is caught by LVS.
``signoff sim signoff/sakmix.toml readleak --corner ff_cold --samples 0``
gives read_leak of 0.59 % at -40 C and 0.77 % at 85 C. The bench was not run
on the earlier line order, so the rise from the 0.53 % and 0.69 % recorded in
Four-segment read of the rotating capacitors (Results), on an earlier vrd and
follower, is not attributed to the regrouping.

Attempts
--------

1. Followers of 80 um at 125 uA and vrd at 0.140 V, so that the read
   settles sooner. ss_cold rose to 137.7 ps, but ss_hot stayed short.
2. The n path mirrored on the p path, so that an edge couples alike into
   both halves of a differential sample. ss_cold fell to 76.9 ps on one edge.
3. adc_clk held back by about 0.22 ns. ss_hot was met with 184.8 ps, and
   ss_cold fell to 44.9 ps on 9 of 64 edges.
4. The control lines grouped by capacitor, as above.
