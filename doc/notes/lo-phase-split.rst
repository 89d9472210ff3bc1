LO buffer phase split
=====================

This note describes the split that fed the first overlap latch. In the present buffer the driver of node a is 1.5/3 um, and a skew between x and xb only lengthens the overlap (see the note on phase loss at ss_cold).

The overlap latch of ``sakmix_lobuf`` needs x and xb, true and complement
copies of lo_in, that switch at the same time. Any skew between them moves
time from one crossing's overlap to the other and unbalances the duty cycle
of the two gates.

Cause
-----

Two splits failed before the present one. A pass gate in place of the
second inverter matched the inverter delay at tt, but at ss_cold (1.08 V,
-40 C, threshold near 0.55 V) both of its devices are almost off at
mid-rail, and xb lost most of its swing. Two and three plain inverters in
parallel paths left xb one stage behind x, which gave overlaps of 1.6 ps
and 67 ps at the two crossings at tt (``signoff sim`` of ``benches/lo.sp``,
schematic).

Fix
---

x and xb come from two and three inverters, and a pair of weak
cross-coupled inverters (0.6/1.2 um) ties the inner nodes a and c2 so that
they switch together. The coupling must stay weak against the 3/6 um
drivers of a and c2, because a 1/2 um pair against a 1.5/3 um driver slowed
a to 140 ps edges at ss_cold. At tt the two crossings now differ by 1.5 ps
(32.5 ps and 33.9 ps), and the gate high levels differ by 0.12 V
(1.20 V and 1.32 V), which is the remaining skew.
