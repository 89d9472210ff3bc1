Planted transconductor fault and the alias margin
=================================================

Symptom
-------

The planted fault that moves a figure of the model multiplied the estimate of
the substrate coupling of Cc's bottom plate by ten, 120 fF instead of 12 fF on
X'. After the narrower transconductor, the four-segment read and the shorter
LO overlap, the model bench on a patched copy gave an alias rejection of
26.67 dB in the high range at ss_cold (``signoff sim signoff/sakmix.toml model
--corner ss_cold``, extracted core), above the specification's 25 dB, so the
alias row no longer caught it. The unpatched design gave 27.70 dB there.

Cause
-----

The revision took the leak per LO cycle from 4.3 % to 2.9 % at ss_cold, and
the extra 108 fF now costs the alias only about 1 dB.

Fix
---

The patch enters the estimate with the wrong unit, 12p instead of 12f, a slip
that the same line allows. The same bench on a patched copy gave 19.05 dB
(high range) and 22.59 dB (low range) at ss_cold, so the row catches it. The
design was not changed to make the fault visible.
