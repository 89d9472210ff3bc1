Differential output offset
==========================

The offset is out_p - out_n with no RF at the port, read at the rising edges
of adc_clk after the 16 settling samples. Its sources are untrimmed: the
threshold mismatch of the two PMOS followers, unequal charge injection of the
LO, INT, BPV and RD switches of the two paths, and the mismatch of the Cr
halves. ``benches/offset.sp`` runs the whole mixer (the top cell with the
co-simulated sequencer) in the high range with the LO behind 50 ohm, 50 uA
into ibias, vcm behind 10 ohm and 0.5 pF on each output, and prints
``offset_mv`` at the 17th to the 20th adc_clk edge after reset, one for each
rotating capacitor. The row ``output_offset`` runs it on 20 fixed-seed
mismatch samples at tt.

Limit
-----

The offset must leave room for the largest in-band signal of the IIP3 test.
Both followers rest near 0.69 V at tt, with the read bus near 0.18 V (nominal
run of the same bench). An output can rise to 0.9 V before its current source
has less than the 0.3 V of Vds that the follower budget allows, so each output
has 0.209 V above its rest level. The falling output has more room, because
the follower stays saturated until its gate is about a threshold below vss.
One output rises while the other falls, so the differential range is
0.418 V.

The IIP3 test drives two tones of -28 dBm available from 50 ohm. Each has a
peak EMF of 25.2 mV, and the port, a 50 ohm shunt in parallel with the
capacitive input of the transconductor, never sees more than half of it
(12.6 mV). The two tones peak together at 25.2 mV, and 24 dB of conversion
gain takes that to 0.399 V differential at the output.

=========================================  ==========
Step                                       Value
=========================================  ==========
Rest level of each output, tt              0.691 V
Highest output, 1.2 V less 0.3 V           0.900 V
Differential range, twice the difference   0.418 V
Two-tone peak at the port                  25.2 mV
Differential swing at 24 dB                0.399 V
Room left for the offset                   19 mV
=========================================  ==========

The limit is 18 mV in either sign, the 19 mV rounded down. It is tight for
two reasons. At 2.4 GHz the port sits at about 0.35 of the EMF rather than
0.5 (the conversion bench drives 10 mV of EMF and sees about 3.5 mV), which
would leave about 0.14 V, so the bound is conservative. On the other side the
measured gain at tt is 24.4 dB, which takes 17 mV more of the range.

At 1.08 V the same sum does not close at all. The follower current source has
0.323 V at ss_cold and 0.388 V at ss_hot with the output at rest
(``signoff sim`` of ``benches/follower.sp``), so it leaves saturation well
inside the IIP3 test swing whatever the offset. The row is judged at tt only,
where the mismatch samples are run.

Results
-------

Twenty fixed-seed mismatch samples at tt (``signoff sim signoff/sakmix.toml
offset --corner tt --samples 20``, schematic) gave the figures below. Each
sample prints four values, one for each rotating capacitor.

==================================================  =================
Figure                                              Value
==================================================  =================
Offset, all 80 values                               -4.26 to +5.44 mV
Mean over the samples                               -0.16 mV
Standard deviation of the sample means              2.69 mV
Largest spread between the capacitors of a sample   0.63 mV
Nominal run, no mismatch                            -0.35 to -0.39 mV
==================================================  =================

Every sample holds the 18 mV limit, with the worst at 5.44 mV, about 6.7
standard deviations inside it. The offset is nearly the same for the four
capacitors of a sample, so it comes mostly from the two followers and the
parts shared by each path, not from the Cr bank. The nominal values drift by
about 40 uV over the four samples. The likely cause is the stack return
level, which is divided from vcm and decoupled by 10 pF with a time constant
of roughly 25 ns, but no run has checked it.

Run time
--------

The bench simulates 74 ns of the whole mixer: reset for 3 ns, 16 settling
samples and four measured ones. The 20 samples took 215 minutes of processor
time (10.8 minutes each) and 110 minutes on two cores, on a machine that
carried 15 to 23 runnable processes on its 8 cores throughout. At 8 cores
the row alone needs three rounds of about 11 minutes, so it does not fit,
together with the rest of the sign-off, in the 30 minutes that CI aims at.
The low range was tried to shorten it and saved only about 30 %, and the
16 settling samples set most of the length.
