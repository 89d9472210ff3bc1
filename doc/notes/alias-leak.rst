Alias rejection and the leak at X and X'
========================================

Symptom
-------

With the tone moved to fLO + fout + fout/32, the first whole circuit rejected
the alias by 23.9 dB (2.4 GHz) and 23.1 dB (1.2 GHz) at ff_cold, against the
specification's 25 dB. The high-range gain was 26.8 dB at the same corner.
These figures come from ``signoff sim`` of the conversion bench on the
schematic, with the RF frequency changed.

Cause
-----

Every LO half-cycle, the capacitance at X and X' carries the held voltage of
one path to the other, and the transconductor's output resistance drains
charge while the switch is on. The held charge on Ch + Cr therefore decays by
a fraction lambda each LO cycle, so the N-cycle window is tapered and the sinc
notch at the output rate fills in. The leak was 4.8 to 5.8 % a cycle. Most of
it came from the cascodes of the transconductor, which put 362 fF on X at tt
(about 0.65 fF per um of cascode width, two thirds of it gate-drain overlap),
and from the 516 fF leak-match capacitor, which the low range switches onto
X' on purpose. cap bcs makes Ch and Cr 10 % smaller at ff_cold, so the same
leak is a larger share there.

A half-cycle charge model (Gm, Cp, Rp, Ch, Cr, N) fitted the transistor
figures within 0.3 dB at ff_cold and ranked the levers. Per 100 fF of Cp at
X' the high-range alias moves about 1.6 dB, a step of Ch from 11.2 pF to
16 pF about 1.5 dB, and Rp at 2.4 GHz from 0.6 to 1 kohm about 0.5 dB.

Fix
---

- The cascodes are minimum length and narrower, 100 um (NMOS) and 220 um
  (PMOS), which takes X from 362 fF to 298 fF at tt (``benches/gm.sp``).
  Rcp and Rcn were re-set so that every device keeps the saturation margin
  that the IIP3 test needs.
- Cc is 0.86 pF instead of 2 pF. X' sees the capacitance at X in series with
  Cc, so a smaller Cc hides part of it, at some loss of RF current.
- Ch is 16 pF (two 73 um cap_cmim per path). The IIR corner moves from
  19.9 MHz to 15.9 MHz, which costs about 0.4 dB of droop at the test tone.
- The leak-match capacitor is 150 fF. The gain step between the ranges rises
  to 1.2 to 1.8 dB, inside the 3 dB limit but past the 1 dB stretch goal,
  because a binding row comes before a stretch row.

On the schematic (``signoff sim`` of the alias bench at ff_cold) the alias is
then rejected by 26.3 dB at 2.4 GHz and 27.3 dB at 1.2 GHz, and the worst
gain is 21.0 dB at ss_hot (conversion bench). The figures of the extracted
core are in the datasheet.
