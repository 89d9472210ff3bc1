Hand-over from one rotating capacitor to the next
=================================================

When BPV of capacitor k falls, the bottom plates of its halves float and it
takes no more charge from Y, although INT k stays on for another 0.4 ns. Until
INT of capacitor k+1 rises, Y integrates on Ch alone. Charge is not lost in
this gap, because it is shared with Cr k+1 as soon as INT k+1 closes, but Y
swings about 1.7 times as far during it, which adds to the loss through Rp and
Cp.

``benches/retime.sp`` prints the gap as ``handover_ps``, the time from the
sampling edge (BPV k falling through 0.75 V) to INT k+1 rising through 0.75 V.

Cause
-----

RST k was the AND of "neither q nor next" and the interlock with INT and RD,
so it stayed on through the idle slot k+3 as well as slot k+2, and fell only
when the capacitor's own phase register rose. INT k+1 then waited for its own
loaded RST net to fall, so the path from the clock edge to INT k+1 ran through
the register, three gates, the RST driver with its switch load, and three more
gates to the INT net. At tt this gave 728 ps from the sampling edge to the
next INT, or 358 ps from INT k falling to INT k+1 rising (``signoff sim`` of
``benches/retime.sp`` at tt, schematic, before the change).

Fix
---

RST k now requires that the phases of capacitors k-1, k and k+1 are all low
(a NOR3 in place of the NOR2), so it is on in slot k+2 only, as the timing of
the controls intends, and in reset, where every phase is low. It falls at the
start of slot k+3, a whole slot before INT k rises, and the interlock that
holds INT off while RST is on is kept for the first slot after reset.

==============================================  ========  =========
Figure at tt (``signoff sim``, schematic)       Before    After
==============================================  ========  =========
Sampling edge to next INT (``handover_ps``)     728 ps    466 ps
INT k falling to INT k+1 rising                 358 ps    67 ps
RST falling to INT rising, same capacitor       414 ps    3444 ps
Smallest control gap                            370 ps    399 ps
==============================================  ========  =========

After the change the gap is 797 ps at ss_cold and 280 ps at ff_cold, with
the smallest control gap at 605 ps and 238 ps (same bench, schematic).

What remains is the clock-to-output delay of the phase register and four
gates to the INT net, against three gates from the clock to BPV. A wider INT
driver (2/4 um with a 1/2 um pre-driver) took 53 ps off the gap for 4.4 uW,
which the power budget of the block does not leave. A shorter gap needs INT
launched from the clock edge in the way BPV is.
