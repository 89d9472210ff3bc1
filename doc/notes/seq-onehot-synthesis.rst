One-hot check not accepted by synthesis
=======================================

Symptom
-------

The first ``rtl/sakmix_seq.sv`` recovered from an illegal phase with
``$onehot(phase)``. Verilator and Icarus accepted it, but ``read_slang`` in
Yosys stopped with "unsupported system task '$onehot'".

Cause
-----

The slang front end in Yosys does not elaborate ``$onehot`` for synthesis,
although the function is standard SystemVerilog.

Fix
---

The check is written as a case statement over the four legal phases, which
every tool on the flow accepts. The Icarus testbench in ``tests/seq`` passes
unchanged, and ``yosys -p "read_slang rtl/sakmix_seq.sv; synth -top
sakmix_seq"`` now maps the sequencer to six flip-flops.
