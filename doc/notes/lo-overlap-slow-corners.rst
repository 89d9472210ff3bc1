LO overlap at the slow corners
==============================

Each driver of ``sakmix_lobuf`` goes high with its LO edge and goes low one
release delay after the other driver has gone high, so the two switch gates
are above V(X') + Vth together at every crossing. The release delay is an
inverter (2/4 um) followed by an rppd resistor (0.5/4 um) into the NAND
gates. The first PMOS of each driver taper is 4.5 um wide.

Symptom
-------

The overlap was 24.3 to 24.8 ps at tt, 36.9 to 41.0 ps at ss_cold, 39.6 to
44.7 ps at ss_hot and 16.6 to 17.0 ps at ff_cold. While both switches
conduct, Y+ and Y- share charge through X', so the long overlap at the slow
corners added to the leak that sets the alias rejection.

Cause
-----

The overlap is the sum of four parts, taken from the crossing times of the
inner nodes over one LO cycle. The late inverter is the release delay, and
the taper term is the lag of a driver's falling edge behind the other
driver's rising edge. The last term is the time that the finite gate edges
lose against the threshold level.

==========  =============  =============  ==============  ==========
Corner      late inverter  NAND           taper           gate edges
==========  =============  =============  ==============  ==========
tt          24.7 to 26.0   -5.3 to -6.9   +9.5            -4.3
ss_cold     37.3 to 39.6   -6.6 to -8.6   +18.2 to +22.6  -12.4
ss_hot      38.7 to 40.9   -7.9 to -10.5  +19.9 to +24.5  -10.7
ff_cold     16.4 to 17.2   -2.9 to -4.0   +5.8            -2.4
==========  =============  =============  ==============  ==========

All parts are in ps. The taper term grew about four times from ff_cold to
the slow corners and the inverter delay about 2.4 times. The falling path of
each taper starts with its 3 um PMOS, which drove the 4/8 um second stage
with a slow edge.

Fix
---

The first PMOS of each taper is 4.5 um, which removes the taper term and
leaves the falling edge 3 to 5 ps ahead at ff_cold and ss_hot. The release
delay takes part of its length from an RC (rppd into the NAND gates), which
grew about 1.5 times from ff_cold to ss_hot in a trial, against 2.4 times for
an inverter.

Attempts
--------

1. The first taper PMOS at 4 um with no other change. The overlap fell to
   14.6 to 15.0 ps at tt, 24.0 to 26.5 ps at ss_hot and 10.1 to 10.5 ps at
   ff_cold. The spread between the corners stayed 2.5 to 1, and ff_cold sat
   at the floor.
2. An rppd resistor after the late inverter. With 1/2 um inverters and a
   0.5/2 um resistor the overlap was 15.5 to 15.8 ps at ff_cold and 31.3 to
   35.4 ps at ss_hot. With 2/4 um inverters and a 0.5/4 um resistor it was
   16.9 to 17.2 ps and 28.5 to 31.8 ps, a spread of 1.8 to 1.
3. The resistor and inverters of the second attempt, with the first taper
   PMOS widened to close the taper term. At 5 um the overlap was 13.4 to
   13.6 ps at tt, 18.5 to 20.2 ps at ss_cold, 18.7 to 20.9 ps at ss_hot and
   12.5 to 12.7 ps at ff_cold, but 8 mismatch samples at tt gave 9.4 ps at
   their worst crossing. At 4.5 um (kept) the figures are in the table below.

The figures of the first two attempts and of the 5 um trial at the four
corners come from ngspice runs of the deck that ``signoff sim`` wrote for the
lo bench, with the trial subcircuit in place and the waveforms saved. That
deck gave the same figures as ``signoff sim`` for the previous netlist. The
8-sample figure comes from ``signoff sim signoff/sakmix.toml lo --corner tt
--samples 8``.

Results
-------

Every figure below comes from the schematic buffer with the extracted core
as its load. The lo figures come from ``signoff sim signoff/sakmix.toml lo
--corner CORNER --samples 0``. The overlap is the range over the eight
crossings, the edge is the slowest 20-80 % edge and vhigh the higher gate
level. The column marked before gives the same runs on the previous netlist.

==========  ============  ============  =======  =======  ========
Corner      overlap_ps    before        edge_ps  vhigh_v  power_mw
==========  ============  ============  =======  =======  ========
tt          16.4 to 16.6  24.3 to 24.8  18.3     1.404    3.21
ss_cold     22.9 to 25.0  36.9 to 41.0  27.4     1.428    2.49
ss_hot      23.2 to 25.7  39.6 to 44.7  27.8     1.367    2.47
ff_cold     14.5 to 14.8  16.6 to 17.0  12.6     1.418    4.06
==========  ============  ============  =======  =======  ========

The shorter overlap leaves each gate high for more of its half-period, so
the gate high level rose by 9 mV at ff_cold and by 27 to 56 mV at the other
corners. The
switch resistance at ss_hot fell from about 92 ohm to 68.0 to 76.4 ohm
(``signoff sim signoff/sakmix.toml switch --corner ss_hot --samples 0``).
The buffer draws 4.06 mW at ff_cold, over its 4 mW share of the power plan
by 0.06 mW, against 3.97 mW before. At tt it draws 3.21 mW.

The leak bench at ss_cold (``signoff sim signoff/sakmix.toml leak --corner
ss_cold --samples 0``) gives a charge loss of 3.32 % per LO cycle in the high
range with the overlap counted and 4.45 % in the low range. The static
capacitance at X and X' (cp_ff) is 308.8 fF and does not depend on the
buffer. The start-up bench at ss_cold divides by 4.000.

Over 20 mismatch samples at tt (``signoff sim signoff/sakmix.toml lo
--corner tt --samples 20``) the overlap ranges from 8.76 ps to 22.7 ps, and
the worst crossing of sample 20 misses the 10 ps floor. The previous netlist
stayed about 4.5 ps under its nominal figure, and this one falls 7.6 ps under
it, so the row lo_overlap_mismatch is not met with this netlist. Which device
carries the larger spread (the rppd resistors, the smaller late inverters or
the wider taper PMOS) has not been simulated.

The overlap at ss_cold and ss_hot is still above the 20 ps aimed at. A shorter
release delay lowers ff_cold and tt with it, and tt must keep room for
mismatch, as the 5 um trial showed.
