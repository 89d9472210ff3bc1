Model alias and the sampling instant
====================================

Symptom
-------

In CI on commit bac1c21 the model's alias rejection at ff_cold was 29.6 dB in
the low range against 27.0 dB on transistors, 2.5 dB apart, while the high
range agreed within 0.6 dB and the low-range gain within 0.6 dB. At ss_cold
and ss_hot the transistors' low-range alias (29.7 dB, ``make alias``) matched
the model's.

Cause
-----

The model ends each capacitor's window on an LO edge, so every window holds
whole half-cycles of its path. On transistors BPV falls a part of an LO period
after the LO edge that clocks the divider, by the delays of the LO buffer, the
divider and the retime block, which change with the corner. A window that
starts and ends inside a half-cycle takes the RF current of that half-cycle
in two parts at different RF phases, which fills the moving average's notch at
the output rate. A scratch copy of the model that rotated at a set delay after
the LO edge gave, with the ff_cold parameters, a low-range alias of 29.1 dB at
no delay, 27.1 dB at 100 ps, 26.3 dB at 200 ps and 29.2 dB at 400 ps, and a
high-range alias of 24.8 to 26.3 dB, while the gain moved by less than 0.2 dB.

Fix
---

Not made yet. The model needs to rotate at the measured delay after the LO
edge, and the parameter extraction a short transistor run of the LO buffer,
divider and retime block at each corner to measure it. The row holding the
model's low-range alias to the transistors' stands in ``signoff/pending``.
