LO buffer phase loss at ss_cold, 2.4 GHz
========================================

Each phase of ``sakmix_lobuf`` is now made by a NAND of one LO copy (x or xb)
and a late copy taken by inverting the other copy (xd from xb, xbd from x).
The NAND drives the same four-inverter taper as before (1.5/3, 4/8, 10/20 and
22/44 um) into the coupling capacitor. A driver output therefore goes high
with its LO edge and goes low one inverter delay late, so the two gates
overlap at every crossing. This note is closed. ``benches/lo.sp`` passes at
tt, ss_cold, ss_hot and ff_cold at both 2.4 GHz and 1.2 GHz.

Cause
-----

The first netlist made the overlap in a cross-coupled NAND pair. The low
pulse of each NAND output was half an LO period less the loop delay, which is
one NAND delay plus the skew between x and xb. At ss_cold gate delays are
about 2.5 times those at tt, and xb lags x by about 40 ps, so the pulse at
one NAND output was about 100 ps wide with edges of 60 ps or more. The taper
could not pass it, so lon rested at the bias level (0.82 V) while lop still
switched. Wider NAND devices (6/5 um) did not help.

Fix
---

No node in the new path carries a pulse shorter than half a period less one
inverter delay and the skew between x and xb, and there is no loop. Skew between x and xb in either
direction can only lengthen the overlap, because each late copy is made from
the copy that starts the other phase.

Two forms with separate driver gates were simulated first. The driver PMOS
took the 50 % copy, and the NMOS took the AND of that copy with the late copy.
With a half-size NMOS chain the falling edge of lon at ss_cold was 50 ps
(20-80 %), because the narrow pulse at the NMOS gate reached only 0.81 V.
With a full-size NMOS chain the NMOS gate led the PMOS gate, and the overlap
fell to 2.8 ps to 4.7 ps at ff_cold, where the gate high level also reached
1.457 V. In both forms the driver output floats between PMOS turn-off and
NMOS turn-on, which is the likely source of the higher gate level through the
gate-drain capacitance of the 44 um PMOS. A single chain that drives both
gates of each driver has the same logic function without the floating
interval.

The late copies come from 1/2 um inverters. The low pulse of the phase a
NAND is half a period less that inverter delay and less the lag of xb behind
x, so the lag still costs pulse width. With a at the old 3/6 um strength, xb
lagged x by about 25 ps at tt and 38 ps at ss_cold. The overlap then spread
from 11.3 ps to 24.1 ps at ff_cold and from 43.9 ps to 53.5 ps at ss_cold
(2.4 GHz), and late-copy inverters of 0.7/1.4 um or 0.5/1 um lost the
switching of lon at ss_cold. The inverter that drives a is now 1.5/3 um,
half the strength of the one that drives c2, so a switches about one stage
late and lands with c2.

Figures
-------

All figures come from ``signoff sim`` of ``benches/lo.sp`` on the schematic,
with the first-cut switch load of w=20u ng=10 on each gate, which is heavier
than the w=18u ng=6 switch of the core. The overlap is the range over the
eight crossings, and the edge is the slowest 20-80 % edge of either gate.

==========  =====  ============  ========  ==========  ========  ========
Corner      fLO    overlap_ps    edge_ps   vhigh_v     vdc_v     power_mw
==========  =====  ============  ========  ==========  ========  ========
tt          2.4    21.6 to 22.0  18.5      1.30        0.75      3.15
ss_cold     2.4    33.1 to 37.2  27.6      1.28 min    0.82      2.43
ss_hot      2.4    35.1 to 40.3  28.0      1.20 min    0.78      2.40
ff_cold     2.4    15.0 to 15.4  12.8      1.34        0.72      4.00
tt          1.2    23.2 to 23.5  18.3      1.33        0.75      1.64
ss_cold     1.2    32.3 to 33.5  27.5      1.36 min    0.81      1.29
ss_hot      1.2    33.9 to 34.1  27.7      1.28 min    0.78      1.28
ff_cold     1.2    15.8 to 16.2  12.5      1.35        0.72      2.07
==========  =====  ============  ========  ==========  ========  ========

vhigh_v is the higher gate high level at tt and ff_cold, and the lower one
(marked min) at the slow corners, where it sets the margin above the switch
threshold (0.93 V at ss_cold and 0.86 V at ss_hot). The smallest overlap is
15.05 ps at ff_cold and 2.4 GHz. The two crossings of each run differ by at
most 5.1 ps (ss_hot, 2.4 GHz).

The overlap search in ``benches/lo.sp`` now starts half a period before the
four-period window. With the longer path delay of this netlist the fourth
crossing at ss_cold fell 22 ps before the end of the transient, and the
falling edge paired with it lay outside the run.

With this netlist ``benches/divider.sp`` gives a divide ratio of 3.9999 to
4.0001 at all four corners, over 120 LO edges at 2.4 GHz and 60 at 1.2 GHz.
The divider was not run at 3.6 GHz.
