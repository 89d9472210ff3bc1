EXTBlock on the return divider
==============================

Symptom
-------

LVS of the drawn core (``signoff run`` of ``signoff/sakmix_core.toml``)
reported that a resistor of the stack-return divider had no EXTBlock
(111/0) and so was no device.

Cause
-----

Magic writes EXTBlock only from a ``MASKHINTS_EXTBLOCK`` property of the
resistor's cell. The ``property`` command of Magic 8.3.629 kept that property
empty, and the GDS then held an EXTBlock box unrelated to the resistor. Magic
also writes the resistor's body as PolyRes (128/0) alone, with GatPoly only
at its two contact heads.

Fix
---

``layout/extblock.py`` adds EXTBlock to the GDS that Magic wrote. Over each
resistor it covers the PolyRes body and the GatPoly heads that touch it,
grown by 0.18 um, as the kit's rppd cell does. ``make layout`` runs it after
Magic, and both resistors then matched the schematic.
