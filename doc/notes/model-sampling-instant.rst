Model alias and the sampling instant
====================================

Symptom
-------

Both aliases of the output rate land on the wanted tone's output frequency,
and their rejection is the depth of the window's notch near plus and minus the
output rate. On the revised design the model split the two aliases where the
transistors held them together. In CI on commit c0c0137 at ff_cold, with the
extracted core:

======================  ===========  =====
Figure (dB)             transistors  model
======================  ===========  =====
high, alias above LO    26.85        27.87
high, alias below LO    26.11        25.01
low, alias above LO     27.83        30.53
low, alias below LO     27.86        25.34
======================  ===========  =====

On the earlier two-half design the low-range alias above the LO already lay
2.5 to 2.7 dB above the transistors' (CI on commits bac1c21 and 51a6f57).

Cause
-----

Each sample is the RF current integrated over N LO cycles and chopped by the
LO, so it sees a square wave of N cycles. Besides the main term at the LO,
that window has a term from the LO's negative frequency, and the phase between
the two follows where the window's edges fall against the LO. With no leak and
the edges on an LO edge, the alias below the LO lies 2.7 dB (N = 8) and
5.0 dB (N = 4) under the alias above it, a quarter period later the order turns,
and at an eighth of a period the two lie within 0.4 dB. The leak at X and X'
fills both notches but leaves this difference.

The model differed from the transistors in two places:

- It ended each window on an LO edge. On transistors the window ends when BPV
  falls, which the divided clock sets through the retime block. In scratch
  runs at ff_cold it fell 18.4 ps (high range) and 644.6 ps (low range, of
  833 ps) after the upward crossing of the LO+ gate over the LO- gate.
- It joined Cr to Y. On transistors each Cr hangs from Y (Ch) through its INT
  and BPV switches, 16.7 ohm for the four segments in parallel at ff_cold, and
  with Ch Cr/(Ch + Cr) near 5 pF that is a lag of 83 ps. The charge that
  reaches Y late in a window is still on its way to Cr when BPV falls, which
  smooths the window's end.

The sampling instant alone did not explain the transistors (the second
attempt below). With both elements the model follows the transistors' notch
on both sides.

The notch was measured with one scratch transient a range, each the deck of
the CI alias run at ff_cold (commit c0c0137, extracted core) with fourteen
tones in place of one: 8 mV EMF at fLO + fout + k fout/32 for k = 2, -4, 6,
10, -12, 14 and at fLO - fout + k fout/32 for k = 3, -5, 7, -9, 11, -13, and
2 mV at fLO + fout/32 and fLO - 15 fout/32, each on its own output bin of the
32-sample record. The same decks saved the LO gates and every BPV and INT line.
Each bin was fitted with the functions of benches/gainfit.py, and the model
was run with each tone alone on the parameters of the same CI run. Rejection
against the wanted tone in dB, with k = 1 from the CI alias runs:

==========  ===========  ==========  ===========  ===========  ==========  ===========
Tone        high, trans  high, old   high, new    low, trans   low, old    low, new
==========  ===========  ==========  ===========  ===========  ==========  ===========
-fout -13   25.49        23.71       25.04        26.78        23.06       27.38
-fout -5    22.60        21.52       22.61        24.44        21.00       24.53
-fout +1    26.11        25.01       25.94        27.86        25.34       28.29
-fout +3    21.60        20.65       21.50        22.76        20.32       23.07
-fout +7    19.18        18.50       19.20        20.43        18.37       20.75
+fout -4    20.49        21.72       21.01        21.16        23.43       20.98
+fout +1    26.85        27.87       27.07        27.83        30.53       27.59
+fout +2    24.59        25.72       24.89        25.10        27.81       24.78
+fout +6    23.08        24.40       23.44        23.63        26.66       23.26
+fout +14   26.11        27.29       26.14        26.37        30.07       25.85
==========  ===========  ==========  ===========  ===========  ==========  ===========

"Old" is the model of commit 8ff1c73, "new" the model with the sampling
instant and cr_ohm of the scratch runs (18.4 ps, 644.6 ps, 16.7 ohm). The old
model's errors have one sign above the LO and the other below it, which is the
mark of the window's edges; the new model's are within 0.6 dB at every tone
within 7/32 of the output rate of a notch.

Attempts
--------

1. A scratch copy of the model rotated at a set delay after the LO edge. With
   the ff_cold parameters of the two-half design it gave a low-range alias of
   29.1 dB at no delay, 27.1 dB at 100 ps, 26.3 dB at 200 ps and 29.2 dB at
   400 ps. It showed the sensitivity but measured no delay, and was not kept.
2. The delay was measured on transistors, from the upward LO crossing to each
   BPV fall, in a short whole-mixer run at each corner, and the model rotated
   there. Against the transistors' alias above the LO it came within 0.7 dB at
   tt and ff_cold but fell 2.2 to 2.9 dB below at ss_cold and ss_hot, and was
   not kept (scratch runs of the model of commit bcfb6ae, not committed). On
   the revised design at ff_cold the delay alone gives 27.05 and 28.77 dB in
   the low range, against 27.83 and 27.86 dB on transistors.
3. The model takes the sampling instant and the series resistance of Cr, both
   from block simulations at its own corner, and was kept (below).

Fix
---

The model has two parameters more, which benches/params.py makes at every
corner:

- sample_delay_s of each range, from a run of the whole mixer with no RF (the
  top cell, reset released at 3 ns, the BPV falls of two slots after two of
  settling). It is the mean delay from the upward crossing of the LO gates to
  each BPV fall. This run needs sakmix_retime and sg13g2_buf_1 in the bench's
  netlist, and params.py stops if they are missing.
- cr_ohm, from the admittance at X' at 200 MHz with the LO switch of one path
  on, with no Cr and with each Cr connected. The switch resistance cancels
  between the two, and the Cr branch is what remains once Ch is taken out. The
  mean of the eight capacitors is used.

In the model the sample is the voltage of Cr at the sampling instant, the next
Cr joins Y with no charge through cr_ohm, and Ch and Cr of the path off the LO
keep sharing charge. The tests hold the model to a finely stepped reference of
the same RC network within 0.05 dB, with and without X', and hold the plain
window's aliases at three sampling instants to the chopped window's own
response.

The model bench's figures after the change come from
``benches/model_figures.py model`` run on the header and netlist of the
conversion bench of the CI run of commit c0c0137 at each corner, because the
model bench of signoff/sakmix.toml does not yet list sakmix_retime and
sg13g2_buf_1. All are from the model with its parameters from block
simulations on the extracted core.

==================  ===========  =====  ======
ff_cold (dB)        transistors  old    new
==================  ===========  =====  ======
high, gain          26.14        26.27  26.18
high, alias above   26.85        27.87  27.08
high, alias below   26.11        25.01  25.92
low, gain           27.03        27.21  27.20
low, alias above    27.83        30.53  27.57
low, alias below    27.86        25.34  28.32
==================  ===========  =====  ======

At the other corners the same runs give the parameters and figures below.
The transistor gains are those of the conversion bench in the same CI run.
The transistors' aliases at these corners have not been run on the revised
design, so the model's stand here without a comparison.

=============================  =====  =======  ======
Figure                         tt     ss_cold  ss_hot
=============================  =====  =======  ======
sample_delay_s, high (ps)      140.1  350.8    352.4
sample_delay_s, low (ps)       766.9  137.5    140.5
cr_ohm (ohm)                   26.9   66.6     55.6
high gain, transistors (dB)    24.71  23.24    22.11
high gain, model (dB)          24.79  23.17    22.11
low gain, transistors (dB)     25.47  24.46    23.18
low gain, model (dB)           25.64  24.88    23.55
high, alias above (dB)         27.63  28.52    28.60
high, alias below (dB)         27.23  27.72    27.86
low, alias above (dB)          28.58  30.67    30.41
low, alias below (dB)          28.61  29.36    29.11
=============================  =====  =======  ======

At ff_cold the same runs gave sample_delay_s of 21.7 ps (high) and 647.8 ps
(low) and cr_ohm of 16.7 ohm. The short run sees the BPV falls 3 ps later than
the long scratch runs, while the coupled LO gates still settle, which moves
the aliases by less than 0.05 dB.

Sampling instant in the benches
-------------------------------

The two 20 ns runs of a parameter extraction took 245 of its 359 CPU-seconds
when ``benches/params.py`` ran alone at tt through ``signoff sim`` on commit
6178e5d, and CI made 22 extractions. Only the model bench and the sweeps of
``benches/sweeps.toml`` still run them:

- The conversion bench measures the delay over the 32 record slots of its own
  wanted-tone transients, which save the LO gates and the BPV lines. In
  ``signoff sim`` of the conversion bench at ff_cold (extracted core) it found
  18.26 ps (high) and 644.48 ps (low), within 0.7 ps of each other over the
  record and close to the long scratch runs above, and the four alias errors
  came out 0.15 to 0.42 dB, against 0.17 to 0.45 dB with the short runs.
- The spur bench samples at the LO crossing. On the parameter files of the ten
  mismatch samples of CI on commit 9b43f0a, whose sampling instants lay 135 to
  149 ps (high) and 762 to 776 ps (low) after the crossing, the model's spur
  moved by at most 0.08 dB between the two, where the spur lies 14.5 dB or
  more under its limit.

The short runs keep the LO pulse's times to seven digits. With the whole
double, the low-range run at tt stopped with a time step too small on an LO
edge 10.86 ns into the run, while the conversion bench's long runs, which
have always used the whole double, have not.
