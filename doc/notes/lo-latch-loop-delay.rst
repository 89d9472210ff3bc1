LO buffer overlap latch loop delay
==================================

The cross-coupled NAND pair described here was later removed, because its pulse grew too narrow at ss_cold. The present overlap logic is given in the note on phase loss at ss_cold.

The two LO phases of ``sakmix_lobuf`` come from a cross-coupled NAND pair.
Each NAND output can fall only after the other output has risen, so lop and
lon are high together for about one NAND delay at every crossing.

Cause
-----

In the first netlist each NAND took its second input from the other phase at
the driver output, after two inverters and the coupling capacitor load. The
delay from an input edge through the opposite NAND, its drivers and back was
close to 300 ps at tt, longer than the 208 ps half period at 2.4 GHz. One
NAND output never fell for longer than a few tens of picoseconds, and lon
stayed within 0.53 V to 0.81 V (``signoff sim`` of ``benches/lo.sp`` at tt,
schematic).

Fix
---

Each NAND now takes its second input straight from the other NAND output,
and each NAND output drives a four-inverter taper (1.5/3, 4/8, 10/20 and
22/44 um) into the coupling capacitor. The NAND then sees a light load and
the loop holds one NAND delay. At tt and 2.4 GHz the overlap above
0.35 V plus Vth is 32.5 ps to 33.9 ps at every crossing, with 20-80 % edges
of 16.7 ps to 18.5 ps (same bench, schematic).
