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

With the widened path, four samples at tt gave 4.7, 2.0, 0.9 and 2.6 ps, and
the smallest gap over the samples was 352 ps.

Mismatch run
------------

The row ``sampling_skew`` now runs on 20 fixed-seed mismatch samples at tt
(``signoff sim signoff/sakmix.toml retime --corner tt --samples 20``,
schematic). On the netlist above, every sample held, but with little room:

==================================  ===============  ===============
Figure over 20 samples              Before trim      After trim
==================================  ===============  ===============
Sampling skew, range                0.90 to 4.70 ps  0.78 to 2.81 ps
Sampling skew, mean                 2.24 ps          1.68 ps
Sampling skew, standard deviation   0.99 ps          0.57 ps
Smallest control gap                352 ps           377 ps
==================================  ===============  ===============

The second column is the netlist after the power trim and the change to RST
(see the notes on retime power and on the hand-over), on the same seeds. The
AOI211 pull-up and the bpv output PMOS were halved there. Each of them fights
the falling edge until it turns off, which is the likely reason why the spread
fell, but no run has separated their share.

To find which devices set the spread, one device of one capacitor was given
a 10 mV threshold shift (a source in series with its gate) or a channel 2 nm
longer, on the nominal netlist before the trim. The sampling edge of that
capacitor moved by:

================================================  ==========  ============
Device                                            10 mV Vth   +2 nm length
================================================  ==========  ============
AOI211 NMOS on ck (4 um)                          0.92 ps     0.05 ps
AOI211 NMOS on next_held (4 um)                   0.21 ps
bpv pre-driver PMOS (8 um)                        0.57 ps
bpv output NMOS (8 um)                            0.77 ps     0.14 ps
================================================  ==========  ============

With the kit's mismatch coefficients (3.9 mV um for the NMOS threshold and
2.2 mV um for the PMOS), these four devices give about 0.6 ps of standard
deviation for one edge. The clocked NMOS of the AOI211 gate carries most of
it. Widening it is the next step if the skew needs more margin, at the cost
of more load on the 600 MHz clock.
