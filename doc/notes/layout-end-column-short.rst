Short between vcm and vss in the end columns
============================================

Symptom
-------

A rerun of ``make layout`` on a copy of the schematic with a 66 um history
capacitor, 54 um rotating halves and wider switches gave an LVS failure:
vcm and vss were shorted (the ``lvs`` check of a copy of
``signoff/sakmix_core.toml`` pointed at that schematic). The layout of the
present schematic had passed.

Cause
-----

Each end column drops four Metal4 runs into the bus lines: the history
capacitor's top plate to Y and bottom plate to vss from below, and the vcm
decoupling capacitor's top plate to vcm and bottom plate to vss from above.
Their x positions were counted from each capacitor's own edge. When the
history capacitor grew past the decoupling capacitor, the vcm run and the
vss run of the history capacitor overlapped.

Fix
---

The four runs take fixed slots counted from the column's edge on the bank
side, 4 um, 14 um, 24 um and 34 um out, so no two share an x range whatever
the capacitor sizes. The changed copy and a copy with smaller devices both
passed DRC and LVS after the fix.
