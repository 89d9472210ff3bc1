sakmix datasheet
================

sakmix is a two-range charge-sampling downconversion mixer for the receive path
of a software-defined radio, in IHP SG13G2 with sg13_lv devices. It samples a
2.4 GHz or a 1.2 GHz carrier directly into a rotating bank of capacitors and
delivers a pseudo-differential baseband at 300 MS/s in both ranges. The
decimation ratio N follows the range (N = 8 at 2.4 GHz, N = 4 at 1.2 GHz), so
that every rotating capacitor integrates for the same 3.33 ns and the gain and
the IIR corner are the same in both ranges.

The sampler core is drawn in Magic and every simulation below uses its
extraction (capacitance only). The other blocks are transistor schematics
with junction areas and estimated wire loads. All figures come from ngspice 45
with the kit's models, and the run that made each table is named under it.

Operation
---------

The transconductor is a cascoded complementary inverter. Its NMOS gate is
self-biased from the output X through Rf, and the PMOS carries a current
mirrored from ibias. A 50 ohm rppd shunt terminates the RF port, and X is
AC-coupled through Cc (0.86 pF) to X', which the LO switches steer to Y+ and
Y- on alternate LO half-cycles. Each path holds Ch = 16 pF and one of four
rotating capacitors Cr = 8 pF. A Cr is two 4 pF halves that integrate in
parallel with their bottom plates at vcm, and are read in series on top of a
quiet return level near 0.18 V, which doubles the sampled voltage. The read
bus drives a PMOS source follower in its own n-well. The IIR corner of Ch and
Cr is fout Cr / (2 pi (Ch + Cr)) = 15.9 MHz.

The capacitance at X and X' carries charge from one path to the other at
every LO crossing. That leak tapers the N-cycle window and sets the alias
rejection, so the cascodes are minimum length and narrow, and Cc is small
enough to hide part of the capacitance at X from X'.

The LO buffer makes two overlapping phases and AC-couples them onto the switch
gates at a level set by a diode-connected minimum-length device, so that the
level tracks the switch threshold. A TSPC divider derives the sequencer clock
from the LO (fLO/4). The sequencer names the next capacitor one clock cycle
ahead, and the retiming block registers it and makes the INT, BPV, RD and RST
controls of each capacitor and adc_clk, so every window is exactly N LO
periods.

In the low range a 150 fF capacitor is switched from X' to ground. It makes
the low range lose part of the extra charge that the high range loses at twice
the LO rate, which narrows the gain step between the ranges.

Pins
----

=========  =========  =====================================================
Pin        Direction  Function
=========  =========  =====================================================
vdd, vss   supply     1.2 V (1.08 to 1.32 V)
rf_in      input      RF from a 50 ohm source, terminated on chip
lo_in      input      LO, CMOS square wave at 2.4 or 1.2 GHz
ibias      input      50 uA into the pin
vcm        input      sampler common mode, 0.35 V, decoupled on chip by
                      20 pF; it also feeds the read return divider
                      (about 30 uA by the divider's resistance)
range_hi   input      1 selects 2.4 GHz and N = 8, 0 selects 1.2 GHz and
                      N = 4; changed only in reset
rst_n      input      reset, active low
out_p      output     follower output, for a 0.5 pF ADC load
out_n      output     follower output, for a 0.5 pF ADC load
adc_clk    output     300 MHz strobe; the ADC samples on its rising edge
=========  =========  =====================================================

In reset every INT and RD switch is off and every RST and BPV switch is on.
The first 16 output samples after reset are settling.

The RF input is terminated by the rppd shunt in parallel with the
transconductor's gates. Its return loss at 2.4 GHz is 4.3 to 4.7 dB over the
corners (S11 of -4.35 to -4.68 dB, ``benches/gm.sp`` in the ``signoff run`` of
commit a43ffa5, schematic), so the port voltage is about 0.7 of the source
EMF's half.

Output timing
-------------

A read slot lasts one output period (3.33 ns). RD of a capacitor rises once
its INT and BPV are off and the read before it has ended, about 0.9 ns after
the sampling edge at tt and 1.3 ns at ss_cold; adc_clk rises at the end of the
read slot, 2.45 ns (tt) and 2.05 ns (ss_cold) after RD, and the ADC samples
out_p - out_n on that edge. RD then stays on for 0.45 to 0.90 ns more (ff_cold
to ss_cold), so the output holds after the edge (``signoff sim`` of the retime
bench on commit a5f9cab, driving the extracted core). The output_hold row
measures the time from each rising edge of adc_clk until out_p - out_n has
moved by 0.1 % of the output tone's amplitude, and holds it to at least 100 ps
in both ranges at every corner; the sign-off below gives at least 128.7 ps
(ss_cold). The ADC must take its sample
within that time of the edge it receives.

Performance
-----------

The figures below come from ``signoff run signoff/sakmix.toml`` inside
``.ci/run`` on a clean clone of commit a43ffa5, on the extracted core. The tone sits
1/32 of the output rate above the LO, and the source has a 10 mV EMF behind
50 ohm (about 3.5 mV at the port). The gain is the differential output at the
adc_clk instants over the RF port voltage, fitted over 32 samples after 16 of
settling. The alias tone sits one output rate higher and is fitted the same
way.

==========  ========  ========  ========  ========  =========================
Figure      tt        ss_cold   ss_hot    ff_cold   Limit
==========  ========  ========  ========  ========  =========================
Gain, 2.4   24.04 dB  22.16 dB  20.67 dB  26.13 dB  at least 18 dB
Gain, 1.2   25.32 dB  24.02 dB  22.59 dB  27.42 dB  at least 18 dB
Step        1.28 dB   1.86 dB   1.93 dB   1.28 dB   at most 3 dB (stretch 1)
Alias, 2.4                                25.65 dB   at least 25 dB
Alias, 1.2                                27.02 dB   at least 25 dB
Hold        445.3 ps  128.7 ps  291.6 ps  302.6 ps  at least 100 ps
==========  ========  ========  ========  ========  =========================

The gain step misses the 1 dB stretch goal. The alias rejection is held on
transistors at ff_cold, where cap bcs makes Ch and Cr smallest and the leak
the largest share. ``make alias`` runs it at all four corners and keeps the
result in ``doc/records/alias.txt``; its run on commit a5f9cab (extracted core)
gave:

==========  ========  ========  ========  ========
Alias       tt        ss_cold   ss_hot    ff_cold
==========  ========  ========  ========  ========
2.4 GHz     26.18 dB  27.24 dB  27.12 dB  25.65 dB
1.2 GHz     27.76 dB  29.75 dB  29.70 dB  27.02 dB
==========  ========  ========  ========  ========

Every corner holds the 25 dB of the specification, but the high range at
ff_cold falls short of the 26.5 dB that the design aimed at on the schematic
and of the project's goal of 27 dB with the extracted core. The
specification's alias rows are judged on the real-number model, which is not
built yet.

The noise figure is an estimate from ``.noise`` of the transconductor, with
the white noise folded from the odd LO harmonics, plus the kT/C of Cr.

The rows below come from the same run.

=====================================  ====================  ==================
Figure (worst corner)                  Value                 Limit or budget
=====================================  ====================  ==================
Bias loop phase margin                 91.3 deg (ss_cold)    at least 45 deg
Bias settling after supply ramp        5.09 us (ss_cold)     at most 20 us
Divider ratio after supply ramp        4.000                 3.95 to 4.05
Transconductor saturation margin       62.6 mV (ss_cold)     cascodes 60 mV
                                       21.6 mV (ss_hot)      inputs 15 mV
LO switch resistance                   91.7 ohm (ss_hot)     at most 100 ohm
LO gate high level                     1.41 V (ff_cold)      at most 1.45 V
LO gate edges, 20-80 %                 27.4 ps (ss_hot)      at most 35 ps
LO overlap at the switch threshold     16.6 ps (ff_cold)     at least 10 ps
Sampling-edge skew, nominal            0.54 ps (ss_cold)     at most 5 ps
Non-overlap of one capacitor           118 ps (ff_cold)      at least 50 ps
X level                                0.50 to 0.60 V        0.35 to 0.73 V
Follower current-source Vds            0.32 V (ss_cold)      at least 0.3 V
Read of a -0.1 V sample, ff, 85 C      0.71 % lost           at most 1 %
DSB noise figure estimate (stretch)    6.62 dB (ss_hot)      at most 12 dB
Cp at X and X'                         309 fF (ss_cold)      budget 190 fF
Rp at X, 100 MHz                       1.05 kohm (ss_hot)    budget 2.2 kohm
Charge lost per LO cycle               4.3 % (ss_cold)       budget 2.7 %
=====================================  ====================  ==================

Under mismatch, the same run's 20 fixed-seed samples at tt gave a sampling
skew of at most 3.96 ps and a non-overlap of at least 195 ps (retime bench,
driving the extracted core), and an LO overlap of at least 19.8 ps (LO bench).
The analog blocks draw 9.85 mW at tt with the 2.4 GHz LO. The differential
output offset, from 20 samples of a whole-mixer bench at tt, was -4.3 to
+5.4 mV against a limit of 18 mV (``signoff sim benches/offset.toml``, on an
earlier sakmix_retime; not run again on these sources).

The rows on Cp, Rp and the charge lost per LO cycle miss the budgets of the
plan, and stand in ``signoff/pending``. The alias rows on transistors are met
with them.

Sequencer rows (failures and unknown outputs after reset in Icarus) are both
zero. The sequencer flow and the model rows are not built yet.

Conversion
----------

.. image:: conversion_tt.png

The differential output sampled at the rising edges of adc_clk, at tt, with a
tone 1/32 of the output rate above the LO at the RF port. The shaded record is
the one the gain is fitted over. The waveforms come from ``signoff sim
signoff/sakmix.toml conversion`` at tt on commit a5f9cab, with the core
extracted, and ``doc/plots.py`` draws the plot.

Layout of the sampler core
--------------------------

.. image:: sakmix_core_layout.png

The core is drawn by ``layout/sakmix_core.tcl`` from the sizes of
``spice/sakmix_core.spice`` (``make layout``). The P and N paths are mirrored
about the centre row, which carries X' between the two LO switches, the
stack-return divider and its decoupling. Each path holds its eight Cr halves
in a 2 by 4 common-centroid pattern, with Ch at the ends of the lower row and
the vcm decoupling at the ends of the upper row, so that every half has a MIM
neighbour at the same spacing. The core covers 0.183 mm2, passes the kit's KLayout DRC and matches its schematic in LVS, and its X' carries 48 fF with the LO switches off (``signoff sim`` of ``signoff/sakmix_core.toml``, core_xp, ss_hot). ``doc/layout_png.py`` draws the
picture from the built GDS.

Open items
----------

The rows that are not met, and the parts not yet built, are listed with their
reasons in ``signoff/pending``.
