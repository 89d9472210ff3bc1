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

The stack return vrd comes from an rppd divider off vcm whose lower leg
(XRRB) is 1.5 times as wide as the upper one, which puts vrd at 0.4 vcm.
It is 0.141 V at tt and 0.140 V at ss_cold and ss_hot in reset on the
extracted core, 35 mV under the earlier equal divider, so that the
follower's current source keeps 0.3 V with the bus lifted by the read.
During the read of the read-leak bench it rises to 0.156 to 0.158 V at
ff_cold, because the read's charge lands on its 10 pF of decoupling.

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
on both sides, as before. Capacitor k takes columns 2k and 2k + 1 in both
paths, so the n path is the mirror image of the p path across the centre
line and both halves of one differential sample see the same neighbours and
control lines. A first drawing put the n path's capacitor k in columns
6 - 2k and 7 - 2k, which centred each capacitor's two halves on the bank
against a gradient along it, but gave the two halves different couplings at
the adc_clk edge (``doc/notes/output-hold-four-segment.rst``). A common-centroid spread of
each capacitor's own four segments over the bank was not drawn, because it
would need links of one to seven columns, and unequal middle-node wiring
between capacitors costs more than a gradient: a spread of the third node's
capacitance makes a gain pattern of four directly.

The wiring capacitance of the middle nodes, from Magic's extraction
(``make layout``, build/layout/sakmix_core_merged.spice), is the same for
all eight capacitors within 0.10 fF, all of it on node 1, since the control
lines were grouped by capacitor (``doc/notes/output-hold-four-segment.rst``).
Junctions and gate overlaps of the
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
     - 2.90872 to 2.90874 for the four capacitors on both paths
       (spread 0.001 %), 2.77 dB under the ideal 4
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
     - 0.53 % and 0.69 %
     - ``signoff sim signoff/sakmix.toml readleak --corner ff_cold``
   * - xp_capacitance
     - 47.0 to 48.0 fF (47.97 fF at ss_hot)
     - ``signoff run signoff/sakmix_core.toml``
   * - DRC, LVS, planted reset-gate fault
     - clean, match, caught by LVS
     - ``signoff run signoff/sakmix_core.toml``
   * - sampling_skew and control_gap, ss_cold
     - 0.445 ps and 373 ps (0.85 mW drawn)
     - ``signoff sim signoff/sakmix.toml retime --corner ss_cold``
   * - follower_headroom_static, ss_cold and ss_hot
     - 0.396 V and 0.474 V
     - ``signoff sim signoff/sakmix.toml follower --corner ss_cold`` (and
       ss_hot), on the extracted vrd

The bus's share of the stack is 0.89, where the plan's two-half stack gave
0.97, because the stack now has a quarter of the capacitance against the
same follower gate and bus wiring. With the middle nodes that put the read
at 2.58 dB under four times the sample with the 60 um followers, and the
80 um followers take another 0.19 dB.

Read settling
-------------

The read must settle within 2.0 ns of the rising RD edge at ss_cold, where
adc_clk rises (the retime bench at ss_cold puts RD 1.39 ns after the falling
BPV edge). A step read on the extracted core measures it: capacitor 0 holds
+20 mV on Y+ and -20 mV on Y-, the buses start where the opposite sample
leaves them, RD0 rises 1.39 ns after BPV0 falls with 30 ps edges, and
sakmix_sf drives 0.5 pF on each output. The error is taken at 2.0 ns
against the value 11.9 ns after the edge.

.. list-table:: Error of the step read at 2.0 ns
   :header-rows: 1

   * - Design
     - Corner
     - out_p
     - half of out_p - out_n
   * - RD 5 um, follower 60 um at 100 uA (earlier)
     - ss_cold
     - 0.71 mV
     - 0.03 mV
   * - same
     - ss_hot
     - 0.07 mV
     - 0.54 mV (0.075 %)
   * - RD 5 um, follower 80 um at 125 uA
     - ss_cold
     - 1.21 mV (0.155 %)
     - 0.052 mV (0.0067 %)
   * - same
     - ss_hot
     - 1.10 mV (0.156 %)
     - 0.050 mV (0.0071 %)

The differential output settles to within 0.02 % of out_p at both corners.
The single-ended error does not, because vrd takes a kick of about 5 mV
from the read and recovers through its divider and 10 pF with a time
constant of about 20 ns. Both buses ride on vrd, so out_p and out_n carry
the same 1.1 to 1.2 mV, which cancels in out_p - out_n.

The follower was the slower pole. A rising output is driven by the current
source alone, and at 100 uA it slewed for most of the first nanosecond. RD
switches of 10 um (two fingers) settled the bus differentially within
0.1 mV by 1.0 ns, but left the output error at ss_hot unchanged (1.09 mV
differential), cut the read gain by 6.6 % and raised the bus's common mode
by another 27 mV from their charge. The RD switches therefore stay at 5 um.

.. list-table:: Follower variants on the RD 5 um extraction, ss_hot
   :header-rows: 1

   * - Follower
     - out_p - out_n error at 2.0 ns
     - Vsg at ss_hot
     - read gain
   * - 60 um, 100 uA
     - -1.09 mV
     - (not taken)
     - 2.70
   * - 60 um, 125 uA
     - -0.29 mV
     - 476 mV
     - 2.70
   * - 60 um, 150 uA
     - -0.04 mV
     - (not taken)
     - 2.70
   * - 80 um, 150 uA
     - +0.06 mV
     - 470 mV
     - 2.65
   * - 80 um, 125 uA (chosen)
     - -0.10 mV
     - 460 mV
     - 2.65

The 80 um follower at 125 uA settles with margin at the lowest source-gate
voltage of those that settle. The follower stage draws 300 uA, 0.36 mW.
The read gain in this table is taken from the same step read at ss_hot.

Read-leak bench
---------------

The bench holds -0.07 V on Y. With vrd at 0.4 vcm that puts the bus 1 mV
(-40 C) and 22 mV (85 C) above vss at ff_cold. With the equal divider it
put the bus at 0.020 V (-40 C) and 0.041 V (85 C), where a -0.1 V sample on the earlier two-half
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

4. With vrd at 0.4 vcm and the followers at 80 um and 125 uA, the
   extracted core gives 0.53 % and 0.69 %. The stack's gain moved by 2 %,
   about 3 mV on the bus, so the sample stays at -0.07 V. The bus now sits
   closer to vss than the 50 mV that the design aims at, and the row still
   holds.

Not run
-------

The conversion, alias, model and spur benches were not run with this core,
so output_hold and the whole-mixer follower_headroom were not measured.
The retime rows were run at ss_cold only. The n path is still drawn in
columns 6 - 2k and 7 - 2k rather than as the mirror image of the p path,
and its differential kick at the adc_clk edge was not compared. The follower's
headroom above comes from its static bench, with the bus held at vrd's
operating point. The retime rows were run without mismatch samples. The level of vrd in the whole-mixer run, where both stacks
are read every slot, was not measured.
