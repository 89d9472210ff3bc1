sakmix datasheet
================

sakmix is a two-range charge-sampling downconversion mixer for the receive path
of a software-defined radio, in IHP SG13G2 with sg13_lv devices. It samples a
2.4 GHz or a 1.2 GHz carrier directly into a rotating bank of capacitors and
delivers a pseudo-differential baseband at 300 MS/s in both ranges. The
decimation ratio N follows the range (N = 8 at 2.4 GHz, N = 4 at 1.2 GHz), so
that every rotating capacitor integrates for the same 3.33 ns and the gain and
the IIR corner are the same in both ranges.

The sampler core is drawn in Magic and every transistor simulation below uses
its extraction (capacitance only). The other blocks are transistor schematics
with junction areas and estimated wire loads. The figures come from ngspice 45
with the kit's models, from a real-number model whose parameters come from
block simulations at the same corner, or from the sequencer's stock OpenROAD
flow, and each table names the run that made it and its source.

Operation
---------

The transconductor is a cascoded complementary inverter. Its NMOS gate is
self-biased from the output X through Rf, and the PMOS carries a current
mirrored from ibias. It runs at 2.5 mA. A 50 ohm rppd shunt terminates the
RF port, and X is AC-coupled through Cc (0.52 pF) to X', which the LO switches
steer to Y+ and Y- on alternate LO half-cycles. Each path holds Ch = 16 pF and
one of four rotating capacitors Cr = 8 pF. A Cr is four 2 pF segments that
integrate in parallel with their bottom plates at vcm, and are read as a stack
of four on top of a quiet return level of 0.377 vcm (0.132 V), so the bus sees
four times the sampled voltage, less the share that the middle nodes and the
bus take (a read gain of 2.91 at tt on the extracted core, from a stacked-read
transient of the core with the followers, recorded in
``doc/notes/core-four-segment-read.rst``). The read bus
drives a PMOS source follower in its own n-well. The IIR corner of Ch and Cr
is fout Cr / (2 pi (Ch + Cr)) = 15.9 MHz. The plan's 1.4 Cr would put it near
20 MHz, but Ch stays at 2 Cr because the leak per LO cycle still exceeds its
budget at two corners, and a smaller Ch would raise it by a quarter.

The capacitance at X and X' carries charge from one path to the other at
every LO crossing. That leak tapers the N-cycle window and sets the alias
rejection, so the cascodes are minimum length and narrow, and Cc is small
enough to hide part of the capacitance at X from X'. The same capacitance and
the LO switch's resistance form a pole on the RF current near 4 to 6 GHz.

The LO buffer makes two overlapping phases and AC-couples them onto the switch
gates at a level set by a diode-connected minimum-length device, so that the
level tracks the switch threshold. The overlap is released through a partly
resistive delay, which stretches less at the slow corners than an inverter
delay does (19.4 ps at tt and 27.1 to 31.3 ps at ss_cold and ss_hot, lo bench
in the CI run of commit 7d5be8d, schematic buffer with the extracted core as
its load). A TSPC divider derives the sequencer clock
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
transconductor's gates. Its return loss is held by the rows return_loss_high
(2.4 GHz) and return_loss_low (1.2 GHz), at least 10 dB at every corner
(``benches/gm.sp``, schematic; the Performance section gives the figures). The port voltage is 0.44 to 0.48 of the source EMF
at 2.4 GHz and 0.46 to 0.50 at 1.2 GHz over the corners (AC runs of the model
bench in the CI run of commit 7d5be8d, schematic).

Output timing
-------------

A read slot lasts one output period (3.33 ns). RD of a capacitor rises once
its INT and BPV are off and the read before it has ended, about 0.9 ns after
the sampling edge at tt and 1.3 ns at ss_cold. adc_clk rises at the end of the
read slot, 2.45 ns (tt) and 2.05 ns (ss_cold) after RD, and the ADC samples
out_p - out_n on that edge. RD then stays on for 0.45 to 0.90 ns more (ff_cold
to ss_cold), so the output holds after the edge (``signoff sim`` of the retime
bench on commit a5f9cab, driving the extracted core).

The output is valid from the end of the follower's settling until RD falls.
The output_hold row measures the time from each rising edge of adc_clk until
out_p - out_n has moved by 0.1 % of the output tone's amplitude, and holds it
to at least 100 ps in both ranges at every corner. The ADC must take its
sample within that time of the edge it receives.

Performance
-----------

The table comes from the ``signoff run`` of ``signoff/sakmix.toml`` inside ``.ci/run`` on a clean clone of commit 7d5be8d, which ended in SIGNOFF OPEN with every failure
listed in ``signoff/pending``, and ``doc/performance.py`` writes it from that
run's values. Min and Max span the four corners, or the mismatch samples where
a row has them, and tt is the value at the typical corner (the worst one where a
bench prints several). The source says whether a figure comes from the model,
from transistors with the core extracted, from transistor schematics alone
(the blocks that do not include the core), from the RTL or from the routed
sequencer.

.. include:: performance.rst

The tone sits 1/32 of the output rate above the LO, and the source has a 10 mV
EMF behind 50 ohm. The gain is the differential output at the adc_clk instants
over the RF port voltage, fitted over 32 samples after 16 of settling. The
transistor alias runs put the tone one output rate higher or lower and fit it
the same way. CI runs them at ff_cold, where cap bcs makes Ch and Cr smallest
and the leak the largest share, and ``make alias`` at every corner.

The same run gave, at each corner, with the transistor aliases at tt, ss_cold
and ss_hot from ``make alias`` (``doc/records/alias.txt``, commit 8ff1c73,
before the core's control lines were grouped by capacitor):

=============================  ==========  ==========  ==========  ==========
Figure                         tt          ss_cold     ss_hot      ff_cold
=============================  ==========  ==========  ==========  ==========
Gain, 2.4 GHz                  24.73 dB    23.27 dB    22.14 dB    26.16 dB
Gain, 2.4 GHz, model           24.78 dB    23.17 dB    22.11 dB    26.18 dB
Gain, 1.2 GHz                  25.48 dB    24.48 dB    23.21 dB    27.06 dB
Gain, 1.2 GHz, model           25.63 dB    24.88 dB    23.55 dB    27.20 dB
Alias above the LO, 2.4 GHz    28.19 dB    29.95 dB    29.89 dB    26.86 dB
Alias above, 2.4 GHz, model    27.63 dB    28.52 dB    28.60 dB    27.08 dB
Alias below the LO, 2.4 GHz    27.45 dB    28.42 dB    28.75 dB    26.09 dB
Alias below, 2.4 GHz, model    27.23 dB    27.72 dB    27.86 dB    25.93 dB
Alias above the LO, 1.2 GHz    28.73 dB    31.25 dB    31.21 dB    27.82 dB
Alias above, 1.2 GHz, model    28.57 dB    30.67 dB    30.41 dB    27.57 dB
Alias below the LO, 1.2 GHz    29.50 dB    30.06 dB    30.10 dB    27.87 dB
Alias below, 1.2 GHz, model    28.61 dB    29.36 dB    29.11 dB    28.31 dB
IIP3, 2.4 GHz, model           -5.67 dBm   -6.02 dBm   -5.64 dBm   -5.67 dBm
IIP3, 1.2 GHz, model           -11.63 dBm  -12.09 dBm  -11.30 dBm  -11.90 dBm
=============================  ==========  ==========  ==========  ==========

Rows without "model" come from transistors with the core extracted. The model
lies within 0.39 dB of the transistors in gain (the worst in the low range at
ss_cold), and within 0.42 dB of their four aliases at ff_cold, where the
project rows hold it to 1 dB. Against the record at the other corners it lies
up to 1.43 dB below the transistors (high range above the LO, ss_cold), so it
errs toward less rejection there. Every transistor alias holds the 25 dB of the
specification, the lowest 26.09 dB below the LO in the high range at ff_cold,
and 27 dB everywhere but at ff_cold in the high range. The model's 1 dB
compression lies at -19.3 to -19.8 dBm a tone in the high range and -24.9 to
-25.9 dBm in the low range (``make model-iip3``, commit 06d2bb1,
``doc/records/model-iip3.txt``).

The analog blocks draw 8.15 mW at tt in the high range and the sequencer
0.47 mW (the flow's report at the typical library), 8.62 mW in all against
the 15 mW of the specification. The rotation spur is at most -64.5 dBc over
the 10 mismatch samples, where each capacitor reads with its own extracted
gain. Under 20 fixed-seed mismatch samples at tt the sampling skew stays
within 4.21 ps, the non-overlap of any two controls of one capacitor at least
171.1 ps and the LO overlap at least 12.05 ps. The output holds for at least
212 ps after each adc_clk edge (ss_hot), and for 398 ps at ss_cold, since the
core's control lines were grouped by capacitor
(``doc/notes/output-hold-four-segment.rst``). The gain step misses the 1 dB
stretch goal at ss_cold (1.21 dB). Cp, Rp and the charge lost per LO cycle
miss the budgets of the plan, as listed in ``signoff/pending``.

The differential output offset, from 20 samples of a whole-mixer bench at tt,
was -4.3 to +5.4 mV against a limit of 18 mV (``signoff sim
benches/offset.toml``, transistors on the schematic as its design note records, on an
earlier sakmix_retime; not run again on these sources).

The real-number model
---------------------

``model/sakmix.sv`` is a real-number SystemVerilog model of the
transconductor, the LO switches, both sampling paths, the stacked read and the
followers, run in Icarus. It steps charge at every LO edge, with eight
substeps in each half-cycle. The transconductor's current into X' is a
polynomial fit of i(vin, vx) over the RF port voltage and the voltage of X',
from transistor transients of sakmix_gm at the range's LO with X' driven by a
swinging source, and its delay behind the port voltage. X' carries Cp to
ground, Rp, and ron to Y of the connected path. At each LO crossing Cp shares
its charge with the path now connected. Y carries Ch, and the integrating Cr
hangs from Y through the resistance of its INT and BPV switches, so the charge
that reaches Y late in a window is still on its way to Cr when the window
ends. The sample is the voltage of Cr at the sampling instant, a set delay
after the rising LO crossing, where BPV falls on transistors. The sequencer
(``rtl/sakmix_seq.sv``) on a divide-by-4 of the LO sets which Cr integrates,
so N comes from the logic itself.

Where the window's edges fall against the LO decides how the two aliases one
output rate above and below the LO compare, and the series resistance of Cr
rounds the window's end. A model that ended each window on an LO edge and
joined Cr to Y split the two aliases by 2.9 dB (high range) and 5.2 dB (low
range) at ff_cold, where the transistors hold them within 0.75 dB
(``doc/notes/model-sampling-instant.rst``).

Each bench that runs the model makes its parameters at its own corner from
block simulations (``benches/params.py``): the fit above, Rp and Cp at X' with
the core attached (Cp from the decay of a held difference per LO cycle, which
counts the LO overlap), Ch and each Cr from the extracted core, each
capacitor's read gain and the share of the bus's last level that its read
keeps, from stacked-read transients of the extracted core with the followers
attached, ron from a sweep of the LO switch, the follower's gain, the series
resistance of each Cr from the admittance at X' at 200 MHz with the LO switch
on, and the sampling instant of each range as the mean delay from the rising
crossing of the LO gates to each BPV fall. The model bench and the sweeps take
that delay from a 20 ns run of the whole mixer with no RF, and the conversion
bench from the 32 record slots of its own wanted-tone runs. The spur bench
samples at the LO crossing itself, which moved the spur by at most 0.08 dB
over the ten mismatch samples of CI on commit 9b43f0a.

In-band IIP3 takes two tones at bins 8 and 9 of a 256-sample output record
(fLO + 9.4 MHz and fLO + 10.5 MHz), whose third-order products fall at bins 7
and 10, inside the output band. Power is the available power of the 50 ohm
source per tone. The tones are stepped from -45 dBm in 5 dB steps, and the
intercept is extrapolated from the lowest power at which both products lie at
least 20 dB above the floor of the record's other bins and both tones lie
within 1 dB of their gain 20 dB lower. The worse of the two products is
reported. ``make model-iip3`` runs the whole two-tone sweep up to 1 dB
compression at every corner and keeps it in ``doc/records/model-iip3.txt``;
``make model-alias`` sweeps the tone across the output band and every alias at
fLO plus and minus multiples of fout, kept in ``doc/records/model-alias.txt``.

The rotation spur takes the Cr of each of 10 fixed-seed mismatch samples of
the extracted core at tt and reports the largest component at the tone plus a
multiple of fout/4 in a 128-sample record.

``model/check.py`` holds the model to the closed-form leaky charge-sampling
gain of Z. Ru, E. A. M. Klumperink and B. Nauta, "Discrete-Time Receivers for
Software-Defined Radio: Challenges and Solutions", Section IV, equations (9)
to (12), with Gm 20 mS, Ch 10 pF, Cr 500 fF, Rp 10 kohm and Cp 10 fF at N = 1
over a decade of LO, and to the 20 log N rise with Rp open and Cp zero.

Curves
------

.. image:: gain_lo.png

Gain against LO frequency in both ranges, from the model with the parameters
that the model bench made at tt in the CI run of commit 7d5be8d.

.. image:: alias_offset.png

Gain across the output band, and the rejection of each alias at fLO plus and
minus multiples of fout, from the same parameters. The aliases one output
rate above and below the LO (k = 1 and k = -1) are the weakest, 27.2 to
28.6 dB at tt, and project rows hold both on transistors (26.09 and 27.87 dB
below the LO at ff_cold in the run above).

.. image:: iip3.png

The two-tone test of both ranges from the same parameters, with the point the
intercept is extrapolated from.

.. image:: spur.png

The output spectrum of the high range with the Cr values and read gains of
the first mismatch sample of the spur bench in the same CI run, with the
rotation-pattern spurs marked.
``doc/model_plots.py`` draws these four plots.

.. image:: conversion_tt.png

The differential output sampled at the rising edges of adc_clk, at tt, with a
tone 1/32 of the output rate above the LO at the RF port, on transistors with
the core extracted. The shaded record is the one the gain is fitted over.
``doc/plots.py`` draws it from the waveforms of the conversion bench.
The waveforms come from the conversion bench at tt in the CI run of commit
7d5be8d.

Sequencer
---------

``flow/flow.py`` takes ``rtl/sakmix_seq.sv`` through the stock OpenROAD flow
of the ihp-sg13g2 platform at 600 MHz, with the slow and fast libraries, a 5 %
derate and a hold margin of 0.05 ns. Its output delays leave each output
seq_delay_ns of the corner (0.75 ns against the slow library, 0.3 ns against
the fast one) and hold it 0.2 ns for the retime registers. After routing each
library is timed alone. Power comes from the typical library with the
switching of a gate-level run of the high range. The slow library is the kit's
125 C one, which is slower than the locked slow corners at -40 C and 85 C.

==========================  ============  ============
Figure                      Slow library  Fast library
==========================  ============  ============
Setup slack                 0.067 ns      0.0095 ns
Hold slack                  0.241 ns      0.032 ns
Clock to output, derated    0.55-0.68 ns  0.23-0.29 ns
Routing violations          0
Power, typical library      0.469 mW
==========================  ============  ============

The figures come from the flow bench in the same CI run. The fast library
closes with 9.5 ps to spare; port buffers would take it 4.6 ps negative, so
every output is driven by its own register. The sequencer's bench in Icarus
drives the model from the sequencer on a divide-by-4 of the LO, checks the
rotation order and N (8 and 4) through the capacitors that the model reads, and
fails on any unknown output after reset; it gave no failures.

Layout of the sampler core
--------------------------

.. image:: sakmix_core_layout.png

The core is drawn by ``layout/sakmix_core.tcl`` from the sizes of
``spice/sakmix_core.spice`` (``make layout``). The P and N paths are mirrored
about the centre row, which carries X' between the two LO switches, the
stack-return divider and its decoupling. Each path holds its sixteen Cr
segments in two rows of eight, capacitor k in columns 2k and 2k + 1 of both
rows and of both paths, with Ch at the ends of the lower row and the vcm
decoupling at the ends of the upper row, so that every segment has a MIM
neighbour at the same spacing. Every capacitor is the same drawing moved
along the bank, so its three middle nodes see the same wiring, and the
links of the two heavier middle nodes cross the bus zone within one column
(``doc/notes/core-four-segment-read.rst``). The core covers 0.226 mm2, passes the kit's KLayout DRC and matches its
schematic in LVS, and its X' carries at most 48.0 fF with the LO switches off
(``signoff run`` of ``signoff/sakmix_core.toml`` in the same CI run, SIGNOFF
PASS, core_xp worst at ss_hot). ``doc/layout_png.py`` draws the
picture from the built GDS. Magic writes every finger as a device of its own;
``layout/fingers.py`` merges the fingers of each device into one instance with
a multiplier for the benches of ``signoff/sakmix.toml``, which keeps the
extracted capacitance and cuts each transient by more than half.

Open items
----------

The rows that are not met, and the parts not yet built, are listed with their
reasons in ``signoff/pending``.
