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
transconductor's gates. Its return loss at 2.4 GHz is 4.4 to 4.7 dB over the
corners (S11 of -4.39 to -4.68 dB, ``benches/gm.sp`` in ``signoff run``,
schematic), so the port voltage is about 0.7 of the source EMF's half.

Output timing
-------------

A read slot lasts one output period (3.33 ns). adc_clk rises at the end of
each read slot, and the ADC samples out_p - out_n on that edge. The output
holds within 0.1 % of the output tone's amplitude for at least @HOLD@ after
the rising edge (worst case over both ranges and the four corners), after
which the next capacitor's read begins and the output moves. The ADC must
therefore sample within that time of the edge it receives.

Performance
-----------

The figures below come from @RUN@ on the extracted core. The tone sits
1/32 of the output rate above the LO, and the source has a 10 mV EMF behind
50 ohm (about 3.5 mV at the port). The gain is the differential output at the
adc_clk instants over the RF port voltage, fitted over 32 samples after 16 of
settling. The alias tone sits one output rate higher and is fitted the same
way.

@GAINTABLE@

The gain step misses the 1 dB stretch goal. The alias rejection is held on
transistors at ff_cold, where cap bcs makes Ch and Cr smallest and the leak
the largest share. ``make alias`` runs it at all four corners and keeps the
result in ``doc/records/alias.txt``. The specification's alias rows are judged
on the real-number model, which is not built yet.

The noise figure is an estimate from ``.noise`` of the transconductor, with
the white noise folded from the odd LO harmonics, plus the kT/C of Cr.

@WORSTTABLE@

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
the one the gain is fitted over. The waveforms come from @RUN@ at tt on the
extracted core, and ``doc/plots.py`` draws the plot.

Layout of the sampler core
--------------------------

.. image:: sakmix_core_layout.png

The core is drawn by ``layout/sakmix_core.tcl`` from the sizes of
``spice/sakmix_core.spice`` (``make layout``). The P and N paths are mirrored
about the centre row, which carries X' between the two LO switches, the
stack-return divider and its decoupling. Each path holds its eight Cr halves
in a 2 by 4 common-centroid pattern, with Ch at the ends of the lower row and
the vcm decoupling at the ends of the upper row, so that every half has a MIM
neighbour at the same spacing. @COREFIGS@ ``doc/layout_png.py`` draws the
picture from the built GDS.

Open items
----------

The rows that are not met, and the parts not yet built, are listed with their
reasons in ``signoff/pending``.
