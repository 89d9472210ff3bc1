Gain step between the ranges
============================

Symptom
-------

The first whole-circuit run at tt gave 21.6 dB in the high range and 24.1 dB in
the low range, a step of 2.5 dB against the limit of 3 dB and the stretch goal
of 1 dB (``signoff sim`` of the conversion bench, schematic).

Cause
-----

Cp carries charge from one path to the other at every LO half-cycle, which
loses 2 fLO Cp of conductance. At 2.4 GHz that loss is twice what it is at
1.2 GHz, while fout Cr is the same in both ranges. The transconductor also
gives about 0.7 dB less current at 2.4 GHz than at 1.2 GHz.

Fix
---

In the low range a MIM capacitor is switched from X' to vss, so that the low
range loses about as much charge per second as the high range. Its bottom
plate faces the switch, so that in the high range it adds only the off
switch's junction in series. The capacitor is about 30 % larger than Cp,
which also makes up for the transconductor's roll-off. The step fell to
0.46 dB at tt, 0.07 dB at ss_cold and 0.08 dB at ss_hot (``signoff sim`` of
the conversion bench, schematic), at the cost of about 0.1 dB of high-range
gain.
