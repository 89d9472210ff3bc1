History capacitor size in the layout generator
==============================================

Symptom
-------

A copy of ``spice/sakmix_core.spice`` with the history capacitors at 37 um
squares instead of 73 um, tried as a planted fault, did not build: the layout
no longer matched its schematic, with Y+ and Y- each split into a net holding
the MIM top plate and a net holding the switches (``make layout`` in a scratch
worktree).

Cause
-----

``layout/sakmix_core.tcl`` places Ch at the ends of the lower row and routes
Y to the position of a 73 um plate, so a smaller Ch leaves its plate short of
the route.

Fix
---

None in the generator, which draws the sizes of the present schematic. The
planted fault that moves a figure of the model changes the transconductor's
estimate of Cc's bottom-plate coupling instead
(``tests/faults/gm_cpar_unit.patch``). A change of Ch needs the generator's
routing to follow the plate size.
