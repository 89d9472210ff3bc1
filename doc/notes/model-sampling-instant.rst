Model alias and the sampling instant
====================================

Symptom
-------

In CI on commit bac1c21 the model's alias rejection at ff_cold was 29.6 dB in
the low range against 27.0 dB on transistors, 2.5 dB apart (29.76 against
27.02 dB in CI on commit 51a6f57, with the model of
``doc/notes/model-switch-pole.rst``), while the high
range agreed within 0.6 dB and the low-range gain within 0.6 dB. At ss_cold
and ss_hot the transistors' low-range alias (29.7 dB, ``make alias``) matched
the model's.

Cause
-----

The cause is not yet shown. The model ends each capacitor's window on an LO edge, so every window holds
whole half-cycles of its path. On transistors BPV falls a part of an LO period
after the LO edge that clocks the divider, by the delays of the LO buffer, the
divider and the retime block, which change with the corner. A window that
starts and ends inside a half-cycle takes the RF current of that half-cycle
in two parts at different RF phases, which fills the moving average's notch at
the output rate. A scratch copy of the model that rotated at a set delay after
the LO edge gave, with the ff_cold parameters, a low-range alias of 29.1 dB at
no delay, 27.1 dB at 100 ps, 26.3 dB at 200 ps and 29.2 dB at 400 ps, and a
high-range alias of 24.8 to 26.3 dB, while the gain moved by less than 0.2 dB.

Attempts
--------

A second attempt measured the instant on transistors: a short whole-mixer run
at each corner with no RF, from the LO edge at which LO+ crosses LO- upward to
each BPV fall after reset (BPV at 0.75 V), and a model that rotated at that
delay after the edge. The delays were 142 ps (tt), 27.5 ps (ff_cold) and 340 ps
(ss_cold and ss_hot) of the 417 ps period in the high range, and 767, 653, 125
and 123 ps of the 833 ps period in the low range. Against the transistors'
alias (``make alias`` on commit a5f9cab, and CI on commit bac1c21 at ff_cold)
the model then came within 0.7 dB at tt and ff_cold in both ranges, but fell
2.2 to 2.9 dB below the transistors at ss_cold and ss_hot, and its high-range
alias at ss_cold (24.4 dB) fell below the 25 dB of the specification while the
transistors held 27.2 dB. The delay alone does not explain the gap, so the
attempt was not kept (scratch runs of the model of commit bcfb6ae with the
change applied, not committed).

Fix
---

Not made yet. Both attempts point at the window edges: what sets them on
transistors besides the BPV fall (the INT fall after it, the LO gates' own
thresholds against X') must be measured before the model can follow. The row
holding the model's low-range alias to the transistors' stands in
``signoff/pending``.
