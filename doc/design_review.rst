Design review
=============

Two readings of the plan against the specification, the first before any
circuit existed, found the failing cases below. Each row gives a case that held
for the plan, the fix that the design carries, and the run or test that covers
it. Results name the run that made them and come from the schematic
unless stated otherwise. Runs marked "signoff run" are the whole sign-off of
``signoff/sakmix.toml``; runs marked "signoff sim" are single benches at the
corners named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Cp was budgeted at 70 fF, but kit junction and overlap capacitance put
       X and X' near 175 to 215 fF, which costs both gain and alias margin.
     - fatal
     - Each Cr is two 4 pF halves read stacked in series from a quiet return
       level, which doubles the sampled voltage. Cr is 8 pF, Ch 11.2 pF.
     - conversion and the project's rows cp_total, rp and leak_lambda at
       every corner. signoff run with the extracted core: gain 21.0 dB worst (ss_hot, run of commit 97cb944); cp_total 309 fF, rp 1.05 kohm and leak_lambda 4.3 % miss their budgets and stand in signoff/pending (case 15 below).
   * - 2
     - A minimum-length LO switch with its gate at 1.08 V has 8.6 kohm um at
       ss_cold, so a 100 ohm switch would triple Cp.
     - fatal
     - LO+ and LO- are AC-coupled onto the switch gates at a 0.75 V level.
     - row lo_switch_resistance at every corner. signoff run: 91.7 ohm worst (ss_hot) for a 19.8 um switch driven by sakmix_lobuf, met (case 17 below; the first figure, 77 ohm, came from ideal gate sources).
   * - 3
     - The worst case kept Cr typical, although the slow corners use cap wcs.
     - serious
     - The slow corners carry cap wcs, and the budget takes Cr and Ch 10 %
       high.
     - conversion at ss_cold and ss_hot. signoff run of commit 97cb944, extracted core: 22.2 dB at ss_cold and 21.0 dB at ss_hot (high range), met.
   * - 4
     - Latches on the LO phases could not hold the INT edges inside one LO
       half-period over corners, so a capacitor would gain or lose an LO pulse.
     - serious
     - No LO-phase latches. Every control comes from registers on the divided
       clock, so each window is exactly N LO periods.
     - rows sampling_skew and control_gap at every corner and on 20 mismatch samples at tt. signoff run of commit 65b6b5c: skew 0.15 ps worst, smallest gap 229 ps (ff_cold), met; the mismatch samples are in case 22.
   * - 5
     - A half-cycle hand-off from the sequencer had 0.1 ns of slack, and the
       zero-delay co-simulation would never show a miss.
     - serious
     - A full-cycle hand-off, and the corner's seq_delay_ns delays the
       co-simulated outputs.
     - conversion at every corner (the delay is applied) and the flow bench.
       signoff run of commit 51a6f57: conversion met at every corner with
       seq_delay_ns applied; routed clock to output 0.55 to 0.68 ns against
       0.75 ns (slow library) and 0.23 to 0.29 ns against 0.3 ns (fast), setup
       slack 9.5 ps and hold slack 32 ps worst, met.
   * - 6
     - With the PMOS self-biased, X sits at its floor at ss_cold, and a
       follower reading a bus at vcm leaves its current source 0.05 V.
     - serious
     - The NMOS gate is self-biased through Rf and the PMOS mirrored from
       ibias. The stacked read places the bus near 0.18 V.
     - rows x_level and follower_headroom at every corner. signoff run: X 0.50 to 0.60 V, follower current source 0.32 V at ss_cold, met.
   * - 7
     - Agreement rows that read parameters from another bench would fail or
       read stale files.
     - serious
     - conversion is one command bench that runs everything it needs and
       exits non-zero when a step fails.
     - tests/test_gainfit.py (a missing waveform fails). The conversion bench
       makes the model's parameters at its own corner. signoff run of commit
       51a6f57: agreement 0.57 dB (high range) and 0.93 dB (low range) worst,
       met.
   * - 8
     - Gm and Cp taken from the transconductor alone miss about 1 dB.
     - serious
     - Cp is taken at X' with the core attached.
     - row cp_total, and the model's Cp from the decay of a held difference
       with the core attached (benches/params.py). signoff run of commit
       51a6f57: agreement met as in case 7.
   * - 9
     - The closed-form check with the conversion stimulus misses by 10 dB,
       because the IIR corner sits at 0.0076 fLO.
     - serious
     - model_check gets its own stimulus.
     - model_check. signoff run of commit 51a6f57: 0.054 dB worst over a
       decade of LO, met.
   * - 10
     - A 50 % LO duty leaves both switches off near each crossing, and X
       jumps by up to 0.3 V.
     - serious
     - The LO buffer overlaps the phases, so both gates are above
       V(X') + Vth together at every crossing.
     - row lo_overlap at every corner and on 20 mismatch samples at tt. signoff run: 16.6 ps worst (ff_cold), met.
   * - 11
     - A start-up deck that runs the LO through the bias settling takes too
       long.
     - serious
     - The LO is held over the supply ramp, then the divider runs 50 ns.
     - startup at every corner. signoff run: bias settles in 5.1 us worst (ss_cold), divider ratio 4.000, met.
   * - 12
     - The LO buffer was budgeted at 1.5 mW.
     - minor
     - 4 mW for the LO buffer, 9.5 mW in total.
     - power at tt. The power bench ran past its time limit in both runs of this work, on a loaded machine; the first circuit drew 9.2 mW at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 13
     - The IIP3 rows were planned on a model with a linear transconductor. At
       ss_cold, two tones of -28 dBm move X by about 0.17 V, within 0.15 V of
       the bottom of its window, and the planned model cannot see the
       compression.
     - serious
     - The model's transconductor current will be a fit of i(vin, vx) from
       transistor sweeps at each corner, with vx including the switch and Cc
       drops.
     - the model and conversion benches fit i(vin, vx) at each corner. signoff
       run of commit 51a6f57: IIP3 -5.86 dBm (high range) and -12.55 dBm (low
       range) worst, met.
   * - 14
     - With the stack returned to vss, a -0.1 V sample puts the read bus at
       -0.2 V, and the off INT and RST switches of that capacitor conduct on
       fast silicon at 85 C.
     - serious
     - The stack returns to a level near 0.18 V, divided from vcm and
       decoupled by 10 pF, so an off switch sees at most about 20 mV of Vgs
       at full swing.
     - row read_leak (ff_cold at -40 C and 85 C). signoff sim of benches/readleak.sp at ff_cold on a copy of the core with the stack returned to vss: 5.0 % of the sample is lost in one slot at 85 C and 0.08 % at -40 C. signoff run with the return level and the extracted core, the LO gates driven by sakmix_lobuf: 0.64 % at -40 C and 0.71 % at 85 C, met.

Review of the first circuit
---------------------------

The landed schematic was read device by device, and the conversion deck was
run with the tone moved to the alias. One fresh reviewer read the netlists and
benches alone. The figures in the last column come from ``signoff run`` of
``signoff/sakmix.toml`` with the drawn core extracted (capacitance only),
unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 15
     - With 356 to 403 fF at X and X' and 1.2 to 1.6 kohm there, 4.8 to 5.8 %
       of the held charge leaks each LO cycle, and the tapered window put the
       alias 23.9 dB (2.4 GHz) and 23.1 dB (1.2 GHz) below the wanted tone
       at ff_cold, against 25 dB.
     - fatal
     - Minimum-length, narrower cascodes (X from 362 to 298 fF at tt), Cc of
       0.86 pF, Ch of 16 pF and a 150 fF leak-match capacitor. See
       ``doc/notes/alias-leak.rst``.
     - rows alias_high_transistors and alias_low_transistors at ff_cold, and
       ``make alias`` at all four corners (``doc/records/alias.txt``).
       signoff run of commit 97cb944, extracted core: 25.99 dB (2.4 GHz) and 27.21 dB (1.2 GHz) at ff_cold, met, short of the 26.5 dB aim on the schematic and the 27 dB goal with the extracted core. signoff sim at ff_cold on commit e6289b5 (schematic core): 26.3 and 27.3 dB. ``make alias`` on commit a5f9cab, with the retime drivers sized for the drawn core, extracted core: 25.65 to 27.24 dB (2.4 GHz) and 27.02 to 29.75 dB (1.2 GHz) over the four corners, worst at ff_cold, met, still short of the aim and the goal in the high range.
   * - 16
     - The PMOS of the transconductor had 13 mV of saturation margin at
       ss_hot, and no row watched it, while the IIP3 test swings X.
     - serious
     - Rcp and Rcn re-set with the new cascodes. Two tones of -40 dBm, the
       IIP3 test power, move X by up to 53 mV and the cascode sources by
       8 mV (whole mixer, ff_cold and ss_cold), so each cascode must keep
       60 mV and each input device 15 mV.
     - rows gm_saturation_margin_cascode and gm_saturation_margin_input at
       every corner. signoff run: cascodes 62.6 mV worst (PMOS, ss_cold), input devices 21.6 mV worst (PMOS, ss_hot), met.
   * - 17
     - The switch, leak and read-leak benches set the LO gates from ideal
       sources, and the coupling capacitor's bottom plate faced the gate,
       opposite to its comment.
     - serious
     - The benches drive the gates from sakmix_lobuf and read the switch in a
       transient, mid-way through the high half-period. The bottom plates
       face the driver. With the real buffer the switch reached 132 ohm at
       ss_hot, so the gate level was raised by bias current (45 uA in the
       level diode) and the switches widened to 19.8 um.
     - rows lo_switch_resistance, lo_gate_high and lo_edge at every corner.
       signoff run: 91.7 ohm worst (ss_hot), gate high 1.41 V (ff_cold), edges 27.4 ps worst (ss_hot), met. See ``doc/notes/lo-switch-gate-level.rst``.
   * - 18
     - X, the LO gate nets and the 16 control nets between sakmix_retime and
       the core had no estimated wire load.
     - serious
     - 10 fF at X, 10 fF on each LO gate net and 40 fF on each control net
       in the top cell. The core's own wires come from its extraction.
     - conversion, alias and power at every corner, on the extracted core.
   * - 19
     - The leak bench held both LO switches off, so the overlap of LO+ and
       LO- at each crossing was not counted.
     - serious
     - lambda is taken from the decay of Y+ - Y- with the LO running from
       sakmix_lobuf, so the overlap, Cp and Rp all count.
     - row leak_lambda at every corner. signoff run: 3.7 to 4.3 % (ss_cold worst) in the high range and 5.2 to 5.5 % in the low range, where no row reads it; it misses the plan's 2.7 % and stands in signoff/pending, while the alias rows on transistors are met.
   * - 20
     - The start-up bench compared X with its own later value, so a bias
       stuck at a rail would pass.
     - minor
     - X is compared with the operating point at full supply, and its level
       at the end is held to the 0.35 to 0.73 V window.
     - rows startup_bias and x_startup at every corner. signoff run: settles in 5.1 us worst (ss_cold), X ends at 0.50 to 0.60 V, met.
   * - 21
     - The output moves about 0.2 ns after adc_clk rises, when the next read
       begins, and no row held that hold time.
     - serious
     - A row on the time out_p - out_n holds within 0.1 % of the output tone
       after each adc_clk rising edge. The datasheet gives the valid window.
     - row output_hold at every corner, both ranges. The run of commit 97cb944 gave 143 ps at tt but 1.8 ps at ss_cold and 2.2 ps at ss_hot, with a retime variant that was then withdrawn (``doc/notes/retime-handover-hold.rst``). The conversion bench on commit e6289b5 (schematic core, the earlier retime) gave at least 235 ps at tt and 440 ps at ss_hot. On the next sources, ``signoff sim`` of the conversion bench at ss_cold gave 8 to 10 ps at most edges: the retime drivers were too weak for the drawn core's wiring and the output was still settling at the edge. With the drivers sized for that load and RD held on after adc_clk (``doc/notes/retime-driver-load.rst``), ``signoff sim`` of the conversion bench on commit a5f9cab gave at least 128.7 ps at ss_cold, 291.6 ps at ss_hot, 302.6 ps at ff_cold and 445.3 ps at tt, met. The signoff run of commit a43ffa5 gave the same figures.
   * - 22
     - The datasheet gave the nominal sampling skew (0.15 ps), where four
       mismatch samples gave up to 4.7 ps, and did not state the input
       return loss.
     - minor
     - Mismatch samples on the skew; the return loss is in the datasheet.
     - rows sampling_skew_mismatch, control_gap_mismatch and lo_overlap_mismatch on 20 fixed-seed samples at tt, beside the nominal rows at every corner. signoff sim of benches/retime.sp with 20 samples: skew 0.90 to 4.70 ps, met on the schematic but within 0.3 ps of the budget; of benches/lo.sp: smallest overlap 17.1 ps. Return loss at 2.4 GHz (benches/gm.sp) is -4.39 to -4.68 dB over the corners, stated in the datasheet. signoff run of commit a43ffa5, with the retime bench driving the extracted core: skew at most 3.96 ps, non-overlap at least 195 ps and LO overlap at least 19.8 ps over the 20 samples, met.

Review of the drawn core and the model
--------------------------------------

A clean clone of the design with the drawn core was run through its whole CI
with an empty HOME, the conversion deck was run again with the tone below the
LO and with two tones, and one fresh reviewer read the netlists, benches and
waveforms of that run. Figures in the last column name their run. Runs marked
"signoff sim" were made on the revised design with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 23
     - On a fresh machine ``make test`` failed, because the datasheet's plot
       scripts import matplotlib and CI did not install it.
     - serious
     - ``.ci/run`` installs python3-matplotlib with the other Debian packages
       and stops with a clear message where one of them is missing.
     - ``.ci/run`` on a fresh clone with an empty HOME, on a machine without
       matplotlib before the run: the tests pass.
   * - 24
     - follower_headroom read a static bench with the bus at its rest level.
       In the whole-mixer run at ss_cold the outputs sat 35 to 40 mV higher,
       so the current source had 0.247 V at the peak of the test tone.
     - serious
     - The row reads the whole-mixer run at the highest output sampled in
       each range. The followers are 100 um at 125 uA, and the stack return
       is 0.377 vcm, which gives back the room that the four-segment read's
       injection takes (``doc/notes/follower-headroom.rst``).
     - row follower_headroom from the conversion bench at every corner. signoff sim at ss_cold: 0.247 V on the earlier design, 0.273 V with the first followers of the revision, 0.307 V on the final one, met.
   * - 25
     - The tone at fLO - fout + fout/32 was rejected by only 24.3 dB on
       transistors in the high range at ff_cold, and no row held the alias
       below the LO.
     - serious
     - The revision below. Rows alias_below_high_transistors and
       alias_below_low_transistors, and the model's alias below the LO
       against the transistors'.
     - conversion bench at ff_cold (``--alias-at ff_cold``), ``make alias`` at all four corners. CI on commit 7d5be8d at ff_cold: 26.09 dB (high range) and 27.87 dB (low range), met, and the model within 0.15 and 0.42 dB of them, met. ``make alias`` on commit 8ff1c73: 26.15 to 28.75 dB (high range) and 27.86 to 30.10 dB (low range) over the four corners, all on transistors with the core extracted.
   * - 26
     - A transistor two-tone run gave an in-band IIP3 of -8.4 dBm in the high
       range at tt, where the model gave -5.7 dBm.
     - serious
     - Not made yet. The model carries no compression of the followers or
       the LO switches.
     - listed in signoff/pending (iip3-transistors).
   * - 27
     - The estimated wire load at X was 10 fF, where the drawn core's switch
       straps couple about 0.16 fF per um of cascode drain.
     - serious
     - X carries 40 fF, from that rate and the 250 um of the narrower
       transconductor's NMOS cascode, until the transconductor is drawn.
     - rows cp_total and leak_lambda at every corner (signoff/pending).
   * - 28
     - read_leak started its window a quarter slot after RD rose and covered
       2.43 of the 3.1 ns that a sample sits on the bus.
     - minor
     - The window opens when the bus has settled, judged on its slope over
       one LO period, and closes as RD starts to fall. The loss is taken on
       the bus above vrd.
     - row read_leak at ff_cold, -40 and 85 C, with tests of the window. signoff sim on the final core: 0.59 % and 0.78 %, met.
   * - 29
     - Ch is 2.0 Cr, which puts the IIR corner at 15.9 MHz instead of near
       20 MHz, about 0.4 dB of droop at the test tone.
     - minor
     - The datasheet states the corner. Ch stays at 16 pF: the leak per
       cycle is still above 2.7 % at ss_cold and ff_cold, and a Ch of 1.4 Cr
       would raise it by a quarter.
     - datasheet, Operation.
   * - 30
     - The input return loss was 4.4 to 4.7 dB at 2.4 GHz, from about 2 pF
       of gate capacitance beside the 50 ohm shunt.
     - serious
     - The transconductor runs at 2.5 mA with 250 um and 280 um input
       devices, 0.55 of its former Gm (``doc/notes/gm-narrow.rst``).
     - rows return_loss_high and return_loss_low at every corner. signoff sim of the gm bench: 10.07 to 10.50 dB at 2.4 GHz and 14.97 to 15.89 dB at 1.2 GHz, met.

Review of the revision
----------------------

One fresh reviewer worked the revision's cases by reading the
netlists of the design with the drawn core, its extraction and its sign-off
figures, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 31
     - Middle node j of a stack must charge its parasitics to j times the
       sample, so the loss of a four-segment read grows with the square of
       the depth, 1.6 to 2.0 dB and not 0.5 dB.
     - serious
     - The read loss was budgeted at 1.8 dB and the transconductor sized at
       0.55 of its former Gm. The model reads each capacitor with its own
       gain and bus memory, measured on the extracted core at the bench's
       corner.
     - conversion and agreement rows at every corner. Read gain 2.91 at tt (2.77 dB under 4, with the bus and followers; ``doc/notes/core-four-segment-read.rst``). signoff sim at ss_hot: 22.1 dB of gain, 0.28 and 0.56 dB of agreement, met.
   * - 32
     - With 0.5 pF of stacked capacitance, off-switch leakage on a bus below
       vss at ff and 85 C loses 1.6 to 1.9 % of a sample.
     - serious
     - The bus-side read switches are 5 um, one finger each, and the
       read-leak sample puts the bus where the earlier design's bench put it.
     - row read_leak, as case 28.
   * - 33
     - The revision kept every voltage from the read bus on, and with it the
       follower's lost headroom, while more segments inject more charge.
     - serious
     - As case 24.
     - row follower_headroom, as case 24.
   * - 34
     - Halving the transconductor leaves the LO overlap's share of Cp, so the
       alias below the LO stays under 25 dB at ss_cold.
     - serious
     - The LO overlap was shortened first: 27 to 31 ps at the slow corners
       instead of 37 to 45 ps, with its mismatch row held at 11.8 ps
       (``doc/notes/lo-overlap-slow-corners.rst``).
     - row leak_lambda at every corner. signoff sim of the leak bench: 2.58 % (tt), 2.62 % (ss_hot), 2.95 % (ss_cold) and 3.13 % (ff_cold) against 2.7 %, from 3.7 to 4.3 %; three attempts are recorded and the row stands in signoff/pending.
   * - 35
     - The third middle node weighs nine times the earlier middle node in the
       read, and a spread of its capacitance between the capacitors of one
       path makes a gain pattern of four.
     - minor
     - Every capacitor is the same drawing moved along the bank, and the
       spur bench reads each capacitor's gain from its own extraction.
     - row rotation_spur, 10 mismatch samples. Read gains of the four capacitors within 0.001 % of each other at tt.
