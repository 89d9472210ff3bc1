LO overlap at the slow corners
==============================

Each driver of ``sakmix_lobuf`` goes high with its LO edge and goes low one
release delay after the other driver has gone high, so the two switch gates
are above V(X') + Vth together at every crossing. The release delay is an
inverter (2/4 um) followed by an rppd resistor (0.6/6 um) into the NAND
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
   their worst crossing. At 4.5 um (kept) the overlap was 16.4 to 16.6 ps at
   tt, 22.9 to 25.0 ps at ss_cold, 23.2 to 25.7 ps at ss_hot and 14.5 to
   14.8 ps at ff_cold, but 20 mismatch samples at tt gave 8.76 ps at the
   worst crossing (sample 20), under the 10 ps floor.
4. Gate length 0.16 um and 0.18 um in the second and third taper stages,
   with the widths raised 1.25 and 1.4 times, to cut the length mismatch
   described below. The nominal overlap at tt fell to 9.2 to 9.4 ps and 3.0
   to 3.3 ps, because the rising and falling paths no longer matched, while
   the gap between the two crossings of sample 20 only fell from 9.6 ps to
   9.0 ps. The buffer drew 3.51 and 3.71 mW at tt. This was not kept.
5. A longer rppd resistor, to buy margin for the mismatch with nominal
   overlap. At tt the overlap was 19.2 to 19.5 ps with 0.5/5 um, 22.2 to
   22.7 ps with 0.5/6 um, 19.4 to 19.7 ps with 0.6/6 um and 22.0 to 22.4 ps
   with 0.6/7 um. The 0.6/6 um resistor is kept, and sample 20 then gave
   11.79 ps at its worst crossing.

The trial figures come from ngspice runs of the deck that ``signoff sim``
wrote for the lo bench at each corner (or for one mismatch sample), with the
trial subcircuit in place. That deck gave the same figures as ``signoff sim``
for the netlists that both ran. The 8-sample figure comes from ``signoff sim
signoff/sakmix.toml lo --corner tt --samples 8``, and the 20-sample figures
of the third attempt from the same command with ``--samples 20``.

Mismatch
--------

In each mismatch sample the two crossings of a cycle move apart, one
shorter and one longer than nominal, because the release path of one driver
and the rising path of the other are separate devices. Over the 20 samples
at tt with the 0.5/4 um resistor, the mean of the two crossings had a
standard deviation of 1.8 ps and half their difference one of 2.7 ps.

The share of each group of devices was found in the deck of sample 20. The
drawn mismatch of one group (threshold, mobility factor, gate length and
width, or the resistor's sheet, width and length factors) was set back to
nominal with ``alter`` before each analysis, so every other device kept its
own draw. The table gives the overlap of the crossing where lop rises and of
the crossing where lon rises.

======================================  ==========  ==========
Mismatch set to nominal                 lop rises   lon rises
======================================  ==========  ==========
none                                    8.81        18.36
input buffer and keepers                9.17        18.20
late inverters                          8.63        18.19
rppd resistors                          8.98        18.23
overlap NAND gates                      10.26       18.66
first taper stage                       10.30       18.91
taper stages 2 to 4                     13.90       16.62
taper stage 2                           11.73       18.61
taper stage 3                           10.65       16.34
taper stage 4                           9.15        18.37
taper stages 2 to 4, length only        13.22       16.37
bias, gate resistors and divider clock  7.99        17.48
every buffer device                     16.31       16.14
======================================  ==========  ==========

All figures are in ps. The rppd resistors and the late inverters move the
overlap by less than 0.2 ps. The second and third taper stages set most of
the spread, through their drawn gate length. The kit draws the length with
a standard deviation of 2 nm for each instance, whatever its width or finger
count, so a wider stage does not match better. A longer gate cuts the relative
spread but unbalances the taper, as the fourth attempt showed, so the
release delay was lengthened instead and the tt overlap raised to about
19 ps.

Because a change of size keeps the number and order of the instances, the
fixed-seed samples draw the same deviations after it, and sample 20 stays
the worst.

Results
-------

Every figure below comes from the schematic buffer with the extracted core
as its load. The lo figures come from ``signoff sim signoff/sakmix.toml lo
--corner CORNER --samples 0``. The overlap is the range over the eight
crossings, the edge is the slowest 20-80 % edge and vhigh the higher gate
level. The column marked before gives the same runs on the netlist with the
3 um taper PMOS and the inverter release delay.

==========  ============  ============  =======  =======  ========
Corner      overlap_ps    before        edge_ps  vhigh_v  power_mw
==========  ============  ============  =======  =======  ========
tt          19.4 to 19.7  24.3 to 24.8  18.3     1.395    3.21
ss_cold     27.3 to 31.3  36.9 to 41.0  27.4     1.415    2.48
ss_hot      27.1 to 31.0  39.6 to 44.7  27.8     1.355    2.46
ff_cold     17.4 to 17.8  16.6 to 17.0  12.5     1.409    4.06
==========  ============  ============  =======  =======  ========

The switch resistance at ss_hot is 70.4 to 80.0 ohm (``signoff sim
signoff/sakmix.toml switch --corner ss_hot --samples 0``), against about
92 ohm before. The buffer draws 4.06 mW at ff_cold, over its 4 mW share of
the power plan by 0.06 mW, against 3.97 mW before. No change for power was
tried. Most of it is expected in the coupling capacitors and the taper,
which also set the gate level and the edges.

The leak bench at ss_cold (``signoff sim signoff/sakmix.toml leak --corner
ss_cold --samples 0``) gives a charge loss of 3.67 % per LO cycle in the high
range with the overlap counted, against 4.3 % before and 3.32 % with the
0.5/4 um resistor, and 4.69 % in the low range. The static capacitance at
X and X' (cp_ff) is 308.8 fF and does not depend on the buffer. The start-up bench at ss_cold (``signoff sim
signoff/sakmix.toml startup --corner ss_cold --samples 0``) divides by 4.000.

Over 20 mismatch samples at tt (``signoff sim signoff/sakmix.toml lo
--corner tt --samples 20``) the overlap ranges from 11.79 ps to 25.72 ps,
so the row lo_overlap_mismatch is met. The worst crossing is in sample 20,
7.6 ps under the nominal figure, and the next are samples 5 (13.97 ps) and
7 (14.22 ps). Over the same samples the gate high level reaches 1.430 V and
the slowest edge 19.2 ps.

The overlap at ss_cold and ss_hot stays above the 20 ps aimed at. It can
fall further only if the taper spread falls, because the worst sample lies
about 7.6 ps under the tt figure.
