Failures of the first CI run with the model and flow
====================================================

Symptom
-------

CI on commit bac1c21 ended in SIGNOFF FAIL for both configurations. The flow
bench exited with ``'PosixPath' object has no attribute 'seq_delays'``, and the
layout fault of ``signoff/sakmix_core.toml`` failed because its build failed.

Cause
-----

The flow's report reader had been renamed to ``flow/reports.py``, and
``flow/flow.py`` also held a local variable ``reports`` for the report folder,
which hid the module. The tests read the reports directly and never ran the
script's main path. The layout fault built with ``make layout``, which now also
writes the merged netlist through ``signoff extract``, and that step refuses a
layout that does not match its schematic, before LVS could catch the fault.

Fix
---

The report folder is ``report_folder`` in ``flow/flow.py``; a ``signoff sim``
of the flow bench then printed every figure. The layout fault builds only
``build/layout/sakmix_core.gds``, which is what the core's own configuration
checks, and CI on commit 51a6f57 caught it by LVS.
