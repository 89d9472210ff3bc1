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

The revised design
------------------

CI on commit c0c0137 took 61 minutes. The four-segment core has more devices
and wiring, and the alias bench ran six whole-mixer transients at ff_cold, two
of them the conversion bench's own wanted tones at that corner, with a
parameter extraction of its own. Its run folders give 47 000 process-seconds
over the 56 minutes of the sign-off, about 14 processes on 8 cores, of which
the 14 whole-mixer transients took 30 000. The alias bench waited 18 minutes
for a slot and then ran 38 minutes, the last to end.

4. The conversion bench runs the four alias tones itself at ff_cold
   (``--alias-at ff_cold``), and takes their rejection against its own wanted
   tones, so CI runs 12 whole-mixer transients instead of 14, and one
   parameter extraction less. ``make alias`` keeps a bench of its own
   (``benches/sweeps.toml``) for all four corners.
5. The conversion bench's decks, and the model's sampling-instant runs, use
   ngspice's KLU solver. A high-range run at tt took 771 CPU-seconds against
   839 with the default solver, with the same gain, hold times and follower
   headroom to the last printed digit. At ff_cold (``make alias`` against CI
   on commit c0c0137) the wanted tones came out the same and the alias tones
   within 0.04 dB. The noise bench keeps the default solver, because KLU
   breaks ``.noise``.

A larger time step limit was tried and not taken. With a maximum step of
20 ps in place of 10 ps the same run took 808 CPU-seconds (4 % less), since
the LO, divider and retime edges set most steps, and the gain moved by
0.026 dB.

CI on commit 9b43f0a, with both changes, took 63 minutes on a machine with
nothing else running: 53 minutes for the spec phase and 9 for the planted
faults. The model gained its sampling instant in the same commits
(``doc/notes/model-sampling-instant.rst``), and every parameter extraction now
runs two 20 ns whole-mixer transients for it, 22 extractions in all. The
fault on Cc's bottom plate reruns the model bench at all four corners, two at
a time, after the spec phase, and took most of the 9 minutes.

Where the time goes
-------------------

Single runs on commit 6178e5d, each alone on an idle machine through
``signoff sim`` (CPU-seconds):

=====================================  ====  =====  =====================
Run                                    CPU   Runs   Share of CI's runs
=====================================  ====  =====  =====================
whole-mixer transient, high, tt        771   12     about 10 000
parameter extraction, tt               359   22     about 7 900
of it, the two sampling-instant runs   245   44     about 5 400
retime bench, tt                       131   24     about 3 100
lo bench, tt                           95    24     about 2 300
leak bench, tt                         224   4      about 900
startup bench, tt                      115   4      about 460
=====================================  ====  =====  =====================

In a 30 ns copy of the tt conversion deck, loading the devices took 127 of the
142 seconds of the transient, and the matrix work the rest. The retime block
holds 336 of the 633 transistors of a whole-mixer run.

6. The conversion bench takes the model's sampling instant from its own
   wanted-tone runs, and the spur bench samples at the LO crossing
   (``doc/notes/model-sampling-instant.rst``), so only the model bench runs the
   short whole-mixer runs: 8 of them in the spec phase instead of 36. An
   extraction runs four block simulations at once, the sampling-instant runs
   first, and the model bench runs its two ranges side by side. Alone on an
   idle machine the spur bench took 65 s for one sample at tt and the model
   bench 177 s at tt.

CI on commit 7d5be8d, with the sixth change, took 48 minutes (2867 s) on a
machine with nothing else running: 41 minutes for the spec phase and 5.5 for
the planted faults, against 53 and 9 on commit 9b43f0a. Every transistor
figure came out as before, and the model's agreement and alias errors moved
by at most 0.03 dB.

A maximum step of 10 ps in the shooting runs of ``benches/lo_settle.inc``
(2 ps today) took the lo bench from 93 to 76 CPU-seconds at ss_cold and moved
the overlap by 0.04 ps, but the bench's own test case then settled the gate
0.2 mV outside its 1 mV tolerance, so it was not taken.

Still open
----------

The twelve whole-mixer transients that the locked rows and the alias rows
need take about 10 000 CPU-seconds, which alone fill 8 cores for 21 minutes,
and the 48 runs of the retime and lo benches at the corners and the mismatch
samples take another 11. The specification fixes a transient's length (16
slots of settling and 32 of record, in both ranges at every corner), so under
30 minutes needs a whole-mixer transient that costs far less. A leaner retime
block, which its power budget also asks for, is the largest remaining saving.
Trapezoidal integration cut a 40 ns transient by 23 % but moved the adc_clk
edges by 2.5 ps, and a charge tolerance of 1e-13 C (1e-14 C by default) cut a
30 ns copy of the tt conversion deck by 18 % but moved both outputs by 1 mV,
so neither was taken. The row ``ci-time`` stands in ``signoff/pending``.
