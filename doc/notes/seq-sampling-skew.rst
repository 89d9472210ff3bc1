Sampling skew from mismatch
===========================

Symptom
-------

The first netlist of ``sakmix_retime`` met the 5 ps limit on the spread of the
four bpv falling edges by a wide margin without mismatch (0.2 ps at tt). Four
mismatch samples at tt (``signoff sim`` with ``--samples 4``, bench
``benches/retime.sp``, schematic) gave 5.4, 10.0, 13.8 and 15.3 ps.

Cause
-----

Each sampling edge ran from the shared clock through the slave transmission
gate and output inverter of a phase register, then through a NOR gate and two
inverters to the bpv net. Five stages of near-minimum devices, each with its
own threshold mismatch, set the edge. The nominal bench cannot see this,
because the four paths are drawn identical.

Fix
---

The bpv edge is now taken directly from the buffered clock. An AOI211 gate
pulls low when ck rises while the master latch of the next capacitor's
register already holds a one, so only three stages lie between the shared
clock and bpv. Their critical devices were widened (4 um NMOS stack, 8 um
PMOS in the pre-driver, 8 um NMOS in the output stage). The register output
still holds bpv off for the rest of the slot, and rd still holds it off until
rd has fallen.

With the widened path, four samples at tt gave 4.7, 2.0, 0.9 and 2.6 ps, and the smallest gap over the samples was 352 ps. The
edge and its wider devices cost power, which is the subject of the power
note. Four samples are too few to set a yield, so the limit needs a larger
mismatch run before it can be counted as met.
