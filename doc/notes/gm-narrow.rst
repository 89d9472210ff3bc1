Narrower transconductor with an input match
===========================================

The four-segment read gives about 4 dB more gain on the capacitors, so the
transconductor is sized for about 0.6 of the current it delivered into Y at
3.9 mA. Its gate capacitance then sets the input return loss beside the 50 ohm
shunt, and its cascode drains set most of the capacitance at X that Cc carries
onto X'.

Design
------

The cascoded inverter runs at 2.5 mA (the PMOS mirror scales 100 uA by 25).
The input devices are 250 um (NMOS) and 280 um (PMOS), which holds the gate
capacitance at 0.84 to 0.92 pF. The cascodes are 90 um (NMOS) and 160 um
(PMOS) at minimum length. Each cascode bias replica runs at the current
density of its cascode, so the two bias resistors alone share the headroom
between input device and cascode.

The NMOS gate takes its level from X through Rf, and a second rhigh resistor
Rup from vcn to the gate holds the gate 35 to 41 mV above X. X then sits that
much below the NMOS gate-source voltage, which gives the PMOS pair the room
it lacks at ss_hot and takes it from the NMOS pair, which has it to spare at
every corner. Rup is a divider with Rf, so the shift follows the resistor
ratio and the level of vcn, which moves by about 50 mV over the corners.

Cc is scaled with the transconductance to 18.6 um square (0.6 of the area),
and its plate estimate Cpar to 12 fF. The wire load at X is estimated from the
strap coupling of the drawn core, 0.16 fF per um of cascode drain, which gives
40 fF for the 250 um of cascode width.

Results
-------

The figures come from the schematic, through ``signoff sim
signoff/sakmix.toml gm --corner C --samples 0 -j 1`` (and the stability and
startup benches in the same way) on the netlist of this change. The ratio
compares gm_2g4_ms with the 3.9 mA inverter in the same bench at the same
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm_2g4_ms (3.9 mA inverter)
     - 33.84 (60.68)
     - 29.03 (51.50)
     - 34.28 (61.94)
     - 38.21 (69.48)
   * - ratio
     - 0.558
     - 0.564
     - 0.553
     - 0.550
   * - return_loss_db, 2.4 GHz
     - 10.41
     - 10.50
     - 10.08
     - 10.07
   * - return_loss_low_db, 1.2 GHz
     - 15.76
     - 15.89
     - 15.45
     - 14.97
   * - rp_kohm
     - 2.22
     - 1.88
     - 2.03
     - 2.39
   * - cx_ff
     - 243.7
     - 246.2
     - 248.9
     - 238.8
   * - saturation_margin_cascode_mv, lower
     - 82.1
     - 68.6
     - 62.4
     - 67.7
   * - saturation_margin_input_mv, lower
     - 43.9
     - 16.1
     - 46.4
     - 58.8
   * - vx (V)
     - 0.506
     - 0.528
     - 0.591
     - 0.489
   * - power_mw
     - 3.37
     - 2.81
     - 2.73
     - 3.96
   * - phase_margin_deg (stability)
     - 90.9
     - 91.1
     - 90.6
     - 90.5
   * - settle_us (startup)
     - 3.16
     - 3.56
     - 4.62
     - 2.60
   * - x_end_v (startup)
     - 0.506
     - 0.528
     - 0.591
     - 0.489

The 3.9 mA inverter gave 4.35 to 4.68 dB of return loss, 1.05 to 1.22 kohm,
291 to 307 fF at X and 4.16 to 6.05 mW in the same bench. Rp stays under the
plan's 2.2 kohm at ss_hot and ss_cold. The power at ff_cold is above the
plan's 3.6 mW, which the plan gives at the typical corner, because the mirror
delivers 2.65 mA at 1.32 V.

With the core attached (``signoff sim signoff/sakmix.toml leak --corner C
--samples 0 -j 1``, schematic transconductor, earlier two-half core), the leak
bench gave the figures below, the 3.9 mA inverter in brackets. The cp_total
and leak_lambda rows are still missed, which the overlap and the core must
close.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - cp_ff
     - 233.9 (304.9)
     - 234.8 (308.8)
   * - rp_kohm (leak bench)
     - 2.49 (0.85)
     - 2.59 (0.83)
   * - lambda_pct
     - 3.36 (3.95)
     - 3.65 (4.29)

Attempts
--------

Each attempt below was swept in ngspice on the gm deck as ``signoff sim``
writes it, at the four corners, with the candidate netlist in place of the
transconductor. The figures are from the schematic.

1. Every device of the inverter and Cc scaled by 0.6 at the same current
   density (2.46 mA). The ratio was 0.65 at tt, but the gate capacitance fell
   only to 1.34 pF and the return loss was 7.4 dB. The input devices must be
   narrower than the transconductance alone asks, at a higher current
   density.
2. Input devices of 240 um (NMOS) and 280 um (PMOS) at 2.5 mA with 70 um and
   140 um cascodes gave 10.2 to 10.7 dB and a ratio of 0.54 to 0.56. The
   PMOS pair had 41 mV of margin in all at ss_hot (input device -0.4 mV) and
   the PMOS cascode 37 mV at ss_cold, while the NMOS pair had 168 mV at
   ss_hot and 290 mV at ss_cold. The NMOS cascode bias is copied from the
   PMOS reference diode, so its mirror device (XMpc1) must shrink with that
   diode. Left at 5 um it ran at 43 uA and put the NMOS cascode at -12 mV
   at tt.
3. Wider PMOS devices to lower their saturation voltage. With 400 um at the
   input the PMOS pair gained only 16 mV at ss_hot, for about 170 fF more at
   the gate (8.9 dB of return loss at ss_cold).
4. The level shift through Rup, which lowers X instead. Rup of l=300u gave
   a shift of 48 to 57 mV and left the NMOS cascode 53 mV at ff_cold, and
   l=400u (about 40 mV) with Rcn of l=34u and Rcp of l=69u met every
   margin. The NMOS input
   width of 250 um (against 240 um) is what brings the ratio to 0.55 at
   ff_cold, and it leaves 0.07 dB of return loss to spare there.

Open points
-----------

The cascode saturation margin at ss_cold (62.4 mV) and the input margin at
ss_hot (16.1 mV) are within 3 mV of their rows, and the return loss within
0.1 dB of 10 dB at ss_cold and ff_cold. The gate coupling capacitors (110 um
square) carry no plate estimate in the schematic. Their bottom plates sit on
the RF path, and every 10 fF there costs about 0.1 dB of return loss at
2.4 GHz, so the drawn transconductor must keep them small or count them.
The capacitance at X falls by about a fifth rather than by the 0.4 that the
transconductance falls, because the strap estimate (40 fF against the
earlier 10 fF) and the cascode widths that the slow corners need do not
scale down.
