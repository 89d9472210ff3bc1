Transconductor cascode gate decoupling
======================================

The cascode gates of the transconductor (vcn and vcp) are biased from
diode-connected replicas at 25 uA, so their own source impedance is a few
kohm. With only 1.35 pF of MIM decoupling on each gate, the output resistance
at x measured 1.25 to 1.4 kohm at 100 MHz, well below what the device output
conductances predict.

Cause
-----

The drain-gate overlap of each cascode device couples x onto its own gate,
and the decoupling capacitor forms a divider with that overlap. The gate then
follows a few percent of the swing at x, and the cascode's transconductance
turns that into an output conductance of about 1 mS. The divider ratio does
not depend on frequency, so the loss holds across the RF band.

Fix
---

Each cascode gate is decoupled by a MOS capacitor of w=400u l=5u (NMOS to vss
on vcn, PMOS to vdd on vcp), about 15 pF each. The MIM capacitors were then
removed. On the schematic at tt (benches/gm.sp through signoff sim), the
output resistance at 100 MHz rose from 1.38 kohm to 1.91 kohm for the same
sizing, and doubling the decoupling to 800 um of width gained 1.3 %.
