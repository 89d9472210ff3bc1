Transconductor PMOS current-source headroom
===========================================

The PMOS input device XMp1 is both the current source of the inverter and
half of its transconductance. Its drain-source voltage is set by the drop
across Rcp in the vcp replica branch, and the rest of the space between vdd
and x goes to the cascode XMp2. At 1.08 V this space is about 0.55 V.

Cause
-----

With a 0.2 V drop on Rcp, XMp1 sat at the edge of saturation at tt
(drain-source voltage 0.17 V against a saturation voltage of 0.21 V), so the
output resistance at x fell and part of the PMOS current tracked x. Raising
the drop to 0.3 V fixed tt but left a margin of -1 mV at ss_hot. Lowering it
again to 0.27 V made ss_hot worse (-11 mV), because at ss_hot the device short
of margin is XMp1 and not the cascode, which still had 76 mV to spare.

Fix
---

XMp1 was widened to 520 um, which lowers its saturation voltage, the cascode
was widened to 200 um at l=0.2u, and Rcp was lengthened to drop 0.35 V. The
smaller of the two PMOS margins (drain-source voltage less the saturation
voltage of the model) is then 97 mV at tt, 47 mV at ss_cold, 119 mV at
ff_cold and 13 mV at ss_hot. These figures come from benches/gm.sp on the
schematic through signoff sim at each corner.
