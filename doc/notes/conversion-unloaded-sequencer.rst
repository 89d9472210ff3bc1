Conversion bench ran on with no sequencer
=========================================

Symptom
-------

The first runs of the conversion bench at ss_hot and ff_cold reported "only
0 adc_clk edges" after a full nine-minute transient, with both outputs resting
near 1.07 V. Nothing in the bench said why.

Cause
-----

The co-simulation library of the sequencer had been rebuilt under a new name
while the top cell still named the old file. ngspice printed "Cannot open
shared library" and "d_cosim failed to load simulation binary", then ran the
transient with the sequencer outputs held at zero, so the retiming block kept
every capacitor in reset. The bench only looked for lines that begin with
"error", so it took the log as clean.

Fix
---

The top cell names ``build/cosim/sakmix_seq_cosim.so``, which the Makefile
builds. ``benches/conversion.py`` now fails a range on the first log line that
reports an error, a failed load, a missing definition or a time-step failure
(``first_failure``), and ``tests/test_gainfit.py`` holds known log lines that
must be caught and one clean log that must not.
