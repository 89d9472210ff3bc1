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
       every corner. signoff run: gain 20.5 dB worst (ss_hot); cp_total 403 fF, rp 1.19 kohm and leak_lambda 5.8 % miss their budgets and stand in signoff/pending.
   * - 2
     - A minimum-length LO switch with its gate at 1.08 V has 8.6 kohm um at
       ss_cold, so a 100 ohm switch would triple Cp.
     - fatal
     - LO+ and LO- are AC-coupled onto the switch gates at a 0.75 V level.
     - row lo_switch_resistance at every corner. signoff run: 77 ohm worst (ss_hot) for an 18 um switch, met.
   * - 3
     - The worst case kept Cr typical, although the slow corners use cap wcs.
     - serious
     - The slow corners carry cap wcs, and the budget takes Cr and Ch 10 %
       high.
     - conversion at ss_cold and ss_hot. signoff run: 22.4 dB at ss_cold and 20.5 dB at ss_hot (high range), met.
   * - 4
     - Latches on the LO phases could not hold the INT edges inside one LO
       half-period over corners, so a capacitor would gain or lose an LO pulse.
     - serious
     - No LO-phase latches. Every control comes from registers on the divided
       clock, so each window is exactly N LO periods.
     - rows sampling_skew and control_gap at every corner. signoff run: skew 0.15 ps worst, smallest gap 229 ps (ff_cold), met on the schematic; skew under mismatch is not yet a row.
   * - 5
     - A half-cycle hand-off from the sequencer had 0.1 ns of slack, and the
       zero-delay co-simulation would never show a miss.
     - serious
     - A full-cycle hand-off, and the corner's seq_delay_ns delays the
       co-simulated outputs.
     - conversion at every corner (the delay is applied); the flow's slack is
       not built yet. signoff run: conversion met at every corner with seq_delay_ns applied.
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
     - tests/test_gainfit.py (a missing waveform fails). The model part is not
       built yet.
   * - 8
     - Gm and Cp taken from the transconductor alone miss about 1 dB.
     - serious
     - Cp is taken at X' with the core attached.
     - row cp_total. The model extraction is not built yet.
   * - 9
     - The closed-form check with the conversion stimulus misses by 10 dB,
       because the IIR corner sits at 0.0076 fLO.
     - serious
     - model_check gets its own stimulus.
     - not built yet (model).
   * - 10
     - A 50 % LO duty leaves both switches off near each crossing, and X
       jumps by up to 0.3 V.
     - serious
     - The LO buffer overlaps the phases, so both gates are above
       V(X') + Vth together at every crossing.
     - row lo_overlap at every corner. signoff run: 15 ps worst (ff_cold), met.
   * - 11
     - A start-up deck that runs the LO through the bias settling takes too
       long.
     - serious
     - The LO is held over the supply ramp, then the divider runs 50 ns.
     - startup at every corner. signoff run: bias settles in 5.0 us worst (ss_cold), divider ratio 4.000, met; the whole bench set took 12 minutes on 8 cores.
   * - 12
     - The LO buffer was budgeted at 1.5 mW.
     - minor
     - 4 mW for the LO buffer, 9.5 mW in total.
     - power at tt. signoff run: 9.2 mW in all at tt, met; the LO buffer alone draws 3.15 mW (benches/lo.sp through signoff sim).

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
     - not built yet (model); the rule stands in signoff/pending.
   * - 14
     - With the stack returned to vss, a -0.1 V sample puts the read bus at
       -0.2 V, and the off INT and RST switches of that capacitor conduct on
       fast silicon at 85 C.
     - serious
     - The stack returns to a level near 0.18 V, divided from vcm and
       decoupled by 10 pF, so an off switch sees at most about 20 mV of Vgs
       at full swing.
     - row read_leak (ff_cold at -40 C and 85 C). signoff sim of benches/readleak.sp at ff_cold on a copy of the core with the stack returned to vss: 5.0 % of the sample is lost in one slot at 85 C and 0.08 % at -40 C. signoff run with the return level: 0.58 % at -40 C and 0.59 % at 85 C, met.
   * - 15
     - The sampling-edge skew was judged on the nominal schematic only, while
       mismatch sets it. Four mismatch samples gave up to 4.7 ps against
       5 ps.
     - minor
     - The rows sampling_skew, control_gap and lo_overlap run on 20
       fixed-seed mismatch samples at tt. The devices that fight the bpv
       falling edge were made smaller.
     - rows sampling_skew, control_gap and lo_overlap, 20 samples at tt.
       signoff sim of benches/retime.sp: skew 0.78 to 2.81 ps, smallest gap
       377 ps. signoff sim of benches/lo.sp: smallest overlap 17.1 ps. Met on
       the schematic. With samples, signoff judges these three rows at tt
       alone, so their nominal figures at ss_cold, ss_hot and ff_cold are no
       longer judged in CI.
