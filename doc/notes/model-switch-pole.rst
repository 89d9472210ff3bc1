Model gain above the transistors at the slow corners
====================================================

Symptom
-------

The first model put Cp in parallel with Ch and Cr of the connected path, with
X' at V(Y) + i ron. Its gain lay 0.8 to 0.85 dB above the transistors at tt and
1.2 to 1.3 dB above them at ss_cold and ss_hot (``signoff sim`` of the model
bench at each corner on the extracted core, against the conversion gains of the
sign-off of commit a43ffa5), past the 1 dB that the agreement rows allow.

Cause
-----

Cp sits at X', on the transconductor's side of the LO switch, so ron and Cp
form a pole on the RF current before it reaches Y. At ss_cold ron is 74 ohm
and Cp, with the LO overlap, 487 fF in the high range, which puts the pole at
4.4 GHz and takes 1.1 dB off at 2.4 GHz. The first model charged Cp with Y's
voltage and lost none of the current.

Fix
---

X' is a node of the model with Cp to ground and ron to Y. Over each substep
the transconductor current is held and the difference between X' and Y relaxes
with the time constant of ron and Cp, which is exact for the held current. A
test holds the loss to the single pole's -0.81 dB for ron 100 ohm and Cp 300 fF
at 2.4 GHz. The model bench then gave, against the same transistor gains, 0.58
and 0.58 dB at tt, 0.38 and 0.93 dB at ss_cold, 0.47 and 0.83 dB at ss_hot and
0.49 and 0.57 dB at ff_cold (high and low range). The low range keeps most of
the gap, because its pole lies twice as far above the LO.
