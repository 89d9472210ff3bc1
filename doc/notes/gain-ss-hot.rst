High-range gain short at ss_hot
===============================

Symptom
-------

The first whole-circuit runs met 18 dB of high-range gain at tt (22.0 dB) and
ss_cold (19.1 dB) but gave 17.3 dB at ss_hot. The low range held 19.2 dB there.
All three figures come from ``signoff run`` of ``signoff/sakmix.toml`` on the
schematic.

Cause
-----

At ss_hot the transconductor's current into X' at 2.4 GHz fell to 40 mS, its
output resistance at 2.4 GHz to about 0.86 kohm, and Cp at X and X' stood near
290 fF. The charge lost through 2 fLO Cp and 1/(2 Rp) then matched about 80 %
of the charge kept by fout Cr, and the gain fell below the budget of the plan,
which had taken 42 mS and 2.2 kohm at the worst corner.

Fix
---

Every device of the cascoded inverter was widened by 1.5 and the PMOS mirror
ratio raised from 26 to 39, so the inverter runs at 3.9 mA with the same
current density and the same level at X. Cp and 1/Rp grow with the devices,
but fout Cr does not, so the gain rises. With the low-range leak-match
capacitor scaled to match, ``signoff sim`` of the conversion bench gave
24.4 dB (tt), 22.4 dB (ss_cold) and 20.5 dB (ss_hot) in the high range, and
gain steps below 0.5 dB. The analog power at tt rose from 7.6 mW to about
9.4 mW, within the 15 mW limit.
