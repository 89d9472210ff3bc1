CI run time
===========

Symptom
-------

``.ci/run`` took 90 minutes on 8 cores on commit a43ffa5, against the 30
minutes that CI aims at.

Cause
-----

Every whole-mixer transient simulates about 520 transistors with the kit's PSP
models, 330 of them in the retime block, through 170 to 190 ns at steps of a
few picoseconds, and the extracted core added 512 finger devices of its own.
The conversion bench runs two such transients at each of four corners and the
alias bench four at ff_cold, and the retime and LO benches run 24 times each
for their mismatch rows.

Changes
-------

1. The extraction's fingers are merged into one instance with a multiplier
   (``doc/notes/extraction-finger-merge.rst``), and every ngspice run keeps to
   one thread. A 40 ns copy of the tt conversion deck fell from 252 s on two
   threads to 151 s on one.
2. The retime bench measures the second rotation after reset instead of the
   third and runs at reltol 1e-3 (about 100 s a run at tt, against 320 s), and
   the power bench runs at reltol 1e-3 with the XSPICE step tolerance that the
   conversion bench uses.
3. ``.ci/run`` runs the tests and both sign-offs at once, and the conversion
   runs end three slots after the record instead of five.

CI on commit bac1c21, with the first two changes and the model and flow
benches added, took 39 minutes. The twelve whole-mixer transients took 10 to
17 CPU-minutes each, about 170 of the run's 300 CPU-minutes, and signoff
started the alias bench only after the benches of the locked rows, 11 minutes
into the run, so that its four transients end the run.

CI on commit 51a6f57, with the third change as well, took 37 minutes
(2234 s), with the tests and the core's own sign-off finished well inside
that time.

Still open
----------

Under 30 minutes needs either fewer whole-mixer transients or cheaper ones.
The transistor alias rows could share the conversion bench's wanted tones only
if benches shared results, which they must not. Trapezoidal integration cut a
40 ns transient by 23 % but moved the adc_clk edges by 2.5 ps, and was not
taken. The row ``ci-time`` stands in ``signoff/pending``.
