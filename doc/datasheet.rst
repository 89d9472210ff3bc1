sakmix datasheet
================

sakmix is a two-range charge-sampling downconversion mixer for the receive path
of a software-defined radio, in IHP SG13G2 with sg13_lv devices. It samples a
2.4 GHz or a 1.2 GHz carrier directly into a rotating bank of capacitors and
delivers a pseudo-differential baseband at 300 MS/s in both ranges. The
decimation ratio N follows the range (N = 8 at 2.4 GHz, N = 4 at 1.2 GHz), so
that every rotating capacitor integrates for the same 3.33 ns and the gain and
the IIR corner are the same in both ranges.

Every figure below comes from the transistor schematic (no layout is drawn
yet), simulated in ngspice 45 with the kit's models. The run that made each
table is named under it.

Operation
---------

The transconductor is a cascoded complementary inverter. Its NMOS gate is
self-biased from the output X through Rf, and the PMOS carries a current
mirrored from ibias. A 50 ohm rppd shunt terminates the RF port, and X is
AC-coupled through Cc to X', which the LO switches steer to Y+ and Y- on
alternate LO half-cycles. Each path holds Ch = 11.2 pF and one of four
rotating capacitors Cr = 8 pF. A Cr is two 4 pF halves that integrate in
parallel with their bottom plates at vcm, and are read in series on top of a
quiet return level near 0.18 V, which doubles the sampled voltage. The read
bus drives a PMOS source follower in its own n-well.

The LO buffer makes two overlapping phases and AC-couples them onto the switch
gates at a level that tracks the switch threshold (0.72 to 0.82 V over
corners, from ``signoff sim`` of ``benches/lo.sp`` on the schematic). A TSPC divider derives the sequencer clock from the LO (fLO/4).
The sequencer names the next capacitor one clock cycle ahead, and the
retiming block registers it and makes the INT, BPV, RD and RST controls of
each capacitor and adc_clk, so every window is exactly N LO periods.

In the low range a 516 fF capacitor is switched from X' to ground. It carries
about as much charge between the paths at 1.2 GHz as Cp does at 2.4 GHz,
which brings the gain step between the ranges below 0.5 dB.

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

Performance
-----------

The figures below come from ``signoff run signoff/sakmix.toml`` on the
schematic of these sources. The tone sits 1/32 of the output rate above the
LO, and the source has a 10 mV EMF behind 50 ohm (about 3.5 mV at the port).
The gain is the differential output at the adc_clk instants over the RF port
voltage, fitted over 32 samples after 16 of settling.

==========  ========  ========  ========  ========  =========================
Figure      tt        ss_cold   ss_hot    ff_cold   Limit
==========  ========  ========  ========  ========  =========================
Gain, 2.4   24.37 dB  22.37 dB  20.53 dB  26.82 dB  at least 18 dB
Gain, 1.2   23.91 dB  22.30 dB  20.45 dB  26.45 dB  at least 18 dB
Step        0.46 dB   0.07 dB   0.08 dB   0.37 dB   at most 3 dB (stretch 1)
==========  ========  ========  ========  ========  =========================

The noise figure is an estimate from ``.noise`` of the transconductor, with
the white noise folded from the odd LO harmonics, plus the kT/C of Cr. It
lies between 6.3 dB and 6.9 dB over the corners.

=====================================  ==================  ==================
Figure (worst corner)                  Value               Limit or budget
=====================================  ==================  ==================
Analog power, tt, 2.4 GHz              9.2 mW              at most 15 mW
Bias loop phase margin                 88 deg (ff)         at least 45 deg
Bias settling after supply ramp        5.0 us (ss_cold)    at most 20 us
Divider ratio after supply ramp        4.000               3.95 to 4.05
LO switch resistance                   77 ohm (ss_hot)     at most 100 ohm
LO overlap at the switch threshold     15 ps (ff_cold)     at least 10 ps
Sampling-edge skew                     0.15 ps             at most 5 ps
Non-overlap of one capacitor           229 ps (ff)         at least 50 ps
X level                                0.50 to 0.60 V      0.35 to 0.73 V
Follower current-source Vds            0.32 V (ss_cold)    at least 0.3 V
Read of a -0.1 V sample, ff, 85 C      0.59 % lost         at most 1 %
Cp at X and X'                         403 fF (ss_cold)    budget 190 fF
Rp at X, 100 MHz                       1.19 kohm           budget 2.2 kohm
Charge lost per LO cycle               5.8 % (ss_cold)     budget 2.7 %
=====================================  ==================  ==================

The last three rows miss the budgets of the plan. They are the price of the
3.9 mA transconductor that holds the gain at ss_hot, and they stand in
``signoff/pending``. The alias rows that the lost charge feeds are model rows,
which are not built yet.

Sequencer rows (failures and unknown outputs after reset in Icarus) are both
zero. The sequencer flow, the model rows and the layout are not built yet.

Conversion
----------

.. image:: conversion_tt.png

The differential output sampled at the rising edges of adc_clk, at tt, with a
tone 1/32 of the output rate above the LO at the RF port. The shaded record is
the one the gain is fitted over. The waveforms come from ``signoff sim signoff/sakmix.toml conversion`` at tt on the same schematic, and ``doc/plots.py`` draws the plot.

Open items
----------

The rows that are not met, and the parts not yet built, are listed with their
reasons in ``signoff/pending``.
