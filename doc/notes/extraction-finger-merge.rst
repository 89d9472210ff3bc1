Run time of the extracted core
==============================

Symptom
-------

With the drawn core extracted, each whole-mixer transient took 15 to 35
CPU-minutes, and ``.ci/run`` took 90 minutes on 8 cores (commit a43ffa5).

Cause
-----

Magic writes every finger of a device as a transistor of its own, so the
extracted core holds 512 MOS instances where its schematic has 77. With the
kit's PSP models each instance costs the same to evaluate whatever its width,
and the core's switches set most of the cost of every step. A 40 ns copy of
the tt conversion deck took 252 s with 512 instances, and ngspice spread each
run over two threads although signoff already runs many at once.

A first fix merged each group of parallel fingers into one instance with ng
fingers and the summed width. Its DC current matched to six digits, but on a
4 by 5 um device the gate capacitance fell from 27.0 fF to 21.0 fF, because the
kit's model does not scale all of a finger's edge capacitance with ng.

Fix
---

``layout/fingers.py`` merges fingers that share gate, bulk, sizes and both
channel nets into one instance with a multiplier m, each copy carrying the mean
junction area and perimeter on each net, so the totals stay as extracted. On
the 4 by 5 um device the current and both capacitances match the four fingers
to six digits. The kit scales mismatch with m w l, so a merged instance draws
the mismatch of its fingers together. ``make layout`` takes signoff's own
extraction (``signoff extract``) and writes the merged netlist, which
``signoff/sakmix.toml`` names as the core's extracted netlist, so signoff
still matches it to the schematic. Every ngspice run keeps to one thread.

The 40 ns deck then took 151 s on one thread, and its samples moved by at most
0.36 mV of a 55 mV tone, within what reltol 1e-3 allows. ``signoff sim`` of
the conversion bench at tt gave 24.055 dB in the high range against 24.039 dB
before.
