Capacitance at X' of the drawn core
===================================

Symptom
-------

The first extraction of the drawn core gave 58.6 fF at X' at tt, against the
50 fF of the core's budget (``signoff sim`` of ``core_xp`` in
``signoff/sakmix_core.toml``, extracted layout). The same bench gave 30.9 fF
on the schematic without its estimated wire and plate loads, and 43.8 fF with
them.

Cause
-----

The kit's MOS generator puts Via1 and Metal2 over the full height of every
diffusion strip. In each LO switch the drain strips (X') and source strips (Y)
then face each other on Metal1 and Metal2 along the whole finger, and the two
Metal3 straps ran 0.28 um apart. Magic gave 6.6 fF from X' to each of Y+ and
Y-. The leak-match capacitor's bottom plate, its Metal5 tab and the run to its
switch put 9.5 fF on the node between the capacitor and its switch, and nearly
all of it appears at X', because the 0.5 pF capacitor is in series.

Fix
---

Each strip is drawn without the generator's Metal2 and carries Via1, Metal2
and Via2 only under its own strap, and the straps stand 1.6 um apart. This
brought the coupling to 3.0 fF to each of Y+ and Y-. The leak-match switch sits
under the edge of its capacitor's plate, which drops straight onto the
switch's drain strap, and X' crosses between the two drain straps on a 1 um
Metal3 bridge. The whole ``signoff run`` of ``signoff/sakmix_core.toml`` then
gave 48.9 fF to 49.7 fF over the four corners, worst at ss_hot (extracted
layout).

The margin is 0.3 fF. A wider LO switch or a larger leak-match capacitor in the
schematic will exceed the row, because about half of the figure is the two
switches' own junction and overlap capacitance.
