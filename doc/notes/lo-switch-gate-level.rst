LO switch resistance with the buffer's own gate drive
=====================================================

Symptom
-------

Once ``benches/switch.sp`` drove the switch gates from sakmix_lobuf instead of
ideal sources, the LO switch measured 110 to 132 ohm at ss_hot and 96 to 117
ohm at ss_cold, against the 100 ohm budget (``signoff sim`` of the switch
bench, extracted core). The ideal sources had given 77 ohm at ss_hot.

Cause
-----

The ideal sources put the gate at 0.75 V + vdd/2, 1.29 V at 1.08 V. The
buffer's coupling capacitor divides its swing with the gate load, and at the
slow corners the gate is still rising through the high half-period, so in the
middle of that half it sat at 1.14 to 1.19 V at ss_hot.

Fix
---

The level diode of the gate bias now carries 45 uA instead of 30 uA, which
lifts the gate level, and the switches are 19.8 um wide instead of 18 um. The
switch then measures at most 92 ohm at ss_hot, the gate
high level stays at 1.41 V at ff_cold against the 1.45 V budget, and X' of the
core alone grows from 45 to 48 fF against its 50 fF budget (``signoff sim`` of
the switch, lo and core_xp benches). A bias of 60 uA alone had met the
resistance (88 ohm) but put the gate at 1.457 V at ff_cold.
