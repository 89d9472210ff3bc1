Four-segment read of the rotating capacitors
============================================

Design
------

Each rotating capacitor of sakmix_core is four 2 pF cap_cmim segments
(36.4 um square, 1993 fF each at tt in an ngspice probe of the kit model,
7.97 pF in all). The segments integrate in parallel, top plates to Y through
INT and bottom plates to vcm through BPV, and are read as a stack of four:
the bottom of segment 1 goes to vrd, the top of segment j to the bottom of
segment j + 1, and the top of segment 4 to the read bus. The bus therefore
sees four times the held sample, where the two-half stack saw twice.

The nets of one capacitor (sakmix_core_slice) are t1 to t4 and b1 to b4.
The three middle nodes are t1 with b2, t2 with b3 and t3 with b4, joined by
XRD1, XRD2 and XRD3 during the read.

.. list-table:: Switches of one segment
   :header-rows: 1

   * - Switch
     - Size
     - Reason
   * - INT, BPV
     - 25 um, 5 fingers
     - half of a 4 pF half's 50 um, so the 2 pF segment charges with the
       same time constant
   * - RST
     - 20 um, 4 fingers
     - half of 40 um, as above
   * - RD (five a capacitor)
     - 5 um, 1 finger
     - the bus settles through 0.5 pF in series with about 0.07 pF, and a
       small switch keeps the middle nodes and the bus-side leakage small

The stack return vrd is unchanged: the rppd divider puts it at 0.175 V at
tt, ss_cold, ss_hot and ff_cold (operating point of the extracted core in
reset, also at ff_cold and 85 C). During the read of the read-leak bench it
rises to 0.186 to 0.190 V at ff_cold, because the read's charge lands on
its 10 pF of decoupling.

Drawing
-------

Each path has two rows of eight segments between its end columns. A
capacitor fills two neighbouring columns of both rows: segments 1 and 4 in
the row away from the centre line, 2 and 3 in the row beside it, with
segment 2 under segment 1 and segment 3 under segment 4. The switches of a
segment sit in the device row next to its plate, so that the links of
middle nodes 1 and 3 cross the bus zone inside one column, where the read
switch ends beside the landing of the next bottom plate. Only node 2 runs
along a link line to the next column. Node 3 weighs nine times node 1 in
the read, so it gets a short link.

Every capacitor is the same drawing moved along the bank, and the bus and
every control line span the whole bank, so the middle nodes of all
capacitors see the same wiring. A vss line parts the link lines from the
control lines, and another parts the read lines from the bus. Without the
second, rd3 beside the bus lifted every read of capacitor 3 by 8 mV at tt,
and before the first, int0 beside the link lines moved capacitor 0's reads
by 1 mV. In the channel, vrd stands between vss and vcm, because int0 beside
it pulled vrd by 2 mV on each of its edges. The end columns stand one gap from the bank
on both sides, as before. In the p path capacitor k takes columns 2k and
2k + 1, and in the n path columns 6 - 2k and 7 - 2k. Each capacitor's two
paths together are therefore centred on the bank, and a linear gradient
along the bank cancels in the differential read. A common-centroid spread of
each capacitor's own four segments over the bank was not drawn, because it
would need links of one to seven columns, and unequal middle-node wiring
between capacitors costs more than a gradient: a spread of the third node's
capacitance makes a gain pattern of four directly.

The wiring capacitance of the middle nodes, from Magic's extraction
(``make layout``, build/layout/sakmix_core_merged.spice), is the same for
all eight capacitors within 0.05 fF. Junctions and gate overlaps of the
switches come on top of it through the devices.

.. list-table:: Extracted wiring capacitance of the middle nodes
   :header-rows: 1

   * - Node
     - Top plate side
     - Bottom plate side
   * - 1 (t1, b2)
     - 22.6 fF
     - 33.3 fF
   * - 2 (t2, b3)
     - 22.7 fF
     - 35.3 fF
   * - 3 (t3, b4)
     - 22.6 fF
     - 33.1 fF

Each side includes 4.2 fF to the other plate of its own segment, in
parallel with the MIM. The read bus carries 43.3 fF of wiring.

Results
-------

All figures come from the extracted core unless a line says otherwise.

.. list-table:: Figures of the four-segment core
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - read gain, bus above vrd over the sample held on Y, tt
     - 2.9709 to 2.9710 for the four capacitors on both paths
       (spread 0.003 %)
     - a deck outside the project on the merged extraction, with
       sakmix_sf and 0.5 pF at its outputs, samples of plus and minus
       50 mV, gain from their difference
   * - same on the schematic
     - 3.30
     - the same deck on spice/sakmix_core.spice
   * - bus capacitance, stack's capacitance seen from the bus, tt
     - 77.5 fF and 0.63 pF
     - ``ac`` at 10 MHz into read_p with rd0 on and off
   * - read loss of the middle nodes, tt
     - 1.57 dB (3.34 of 4)
     - from the two lines above; the bus's share is 0.89
   * - read_leak, ff_cold, -40 C and 85 C
     - 0.34 % and 0.42 %
     - ``signoff sim signoff/sakmix.toml readleak --corner ff_cold``
   * - xp_capacitance
     - 47.0 to 48.0 fF
     - ``signoff run signoff/sakmix_core.toml``
   * - DRC, LVS, planted reset-gate fault
     - clean, match, caught by LVS
     - ``signoff run signoff/sakmix_core.toml``
   * - sampling_skew and control_gap, ss_cold
     - 0.45 ps and 373 ps (0.85 mW drawn)
     - ``signoff sim signoff/sakmix.toml retime --corner ss_cold``
   * - follower_headroom, ss_cold
     - 0.323 V
     - ``signoff sim signoff/sakmix.toml follower --corner ss_cold``

The bus's share of the stack is 0.89, where the plan's two-half stack gave
0.97, because the stack now has a quarter of the capacitance against the
same follower gate and bus wiring. With the middle nodes that puts the read
at 2.58 dB under four times the sample.

Read-leak bench
---------------

The bench holds -0.07 V on Y. That puts the bus at 0.020 V (-40 C) and
0.041 V (85 C) at ff_cold, where a -0.1 V sample on the earlier two-half
stack put it (0.023 V and 0.033 V, the same bench on the earlier extracted
core). A -0.05 V sample leaves the bus at 0.073 V and 0.094 V, because the
bus's share of the smaller stack and the charge of the read lift it.

The window opens when the bus has settled and closes as rd0 leaves its high
level at the end of the slot. The bus counts as settled once its mean over
one LO period moves less than 2 mV/ns from one period to the next, and the
window then opens one period later. A bus that never settles leaves the
measure without a value. The loss is taken on the bus above vrd, because
vrd recovers from the read's charge with a time constant of tens of
nanoseconds and carries the bus of both paths with it. The window covers
2.31 to 2.43 ns of the 3.25 ns from rd0 rising, since the bus of the
extracted core settles about 0.4 to 0.5 ns into the slot.

Attempts
--------

1. The first window opened where the bus's slope, taken point by point,
   last fell below 2 mV/ns. Closed at rd0's half level on its fall, it gave
   80 % and 88 % on the schematic, since the fall of rd0 moves the floating
   stack by tens of millivolts. Closed at 95 % of rd0's level, it gave
   3.7 % and 4.4 % on the extracted core at ff_cold: the LO's ripple on the
   bus kept the point slope above the threshold until 4.59 ns, and the
   bus had already moved by 4 mV at 95 %. The slope is now averaged over
   one LO period, and the window closes as rd0 leaves its high level.
2. With -0.05 V on Y and the bus taken on its own, the extracted core gave
   0.45 % and 0.67 %. Most of that drift was vrd relaxing after the read.
   The loss is now taken above vrd.
3. With -0.07 V on Y, which puts the bus where the earlier design's bench
   put it, the extracted core gives 0.29 % and 0.37 %, and 0.34 % and
   0.42 % with the shield lines of the final drawing. The bus-side read
   switches are 5 um (10 um before), and vrd is unchanged.

The first drawing had 40 metal2 area errors and 128 metal2 notches in
KLayout's DRC. The lone gate pads of the single-finger read switches were
too small, and the gate strap of a five-finger switch stopped 0.05 um short
of the next gate pad. Single-finger switches now get a metal2 patch on both
gate pads, and an odd finger count takes a wider gate strap.

Not run
-------

The conversion, alias, model and spur benches were not run with this core,
nor any row at ss_hot or tt other than the read gain. The follower's
headroom above comes from its static bench, with the bus held at vrd's
operating point. The retime rows were run without mismatch samples. The level of vrd in the whole-mixer run, where both stacks
are read every slot, was not measured.
