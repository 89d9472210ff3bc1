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
