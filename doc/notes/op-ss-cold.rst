Operating point lost at ss_cold
===============================

Symptom
-------

After the low-range leak-match capacitor was added to the core, the conversion
bench stopped at ss_cold in both ranges with "Transient op failed, timestep
too small" (``signoff sim`` of the conversion bench, schematic). Gmin
stepping and source stepping had failed before it.

Cause
-----

Y+, Y- and X' have no DC path in reset, where every INT switch is off and X'
reaches Y only through the LO switches and Cc. The new node between the
leak-match capacitor and its off switch is held only by junction leakage. At
-40 C that leakage is far below gmin, so the DC matrix was close to singular.

Fix
---

The ``[spice]`` options of ``signoff/sakmix.toml`` add ``rshunt=1e9``, a
1 Gohm resistor from every node to ground. Its time constant on Ch is about
10 ms and its current is about a nanoampere, far below the switch and reset currents. All four
corners then converged in the next ``signoff run``.
