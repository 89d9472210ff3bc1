DRC of the generated devices
============================

The kit's Magic generators draw clean devices, but the first layouts failed
the kit's KLayout decks where the script's own shapes met them. The present
layout passes the ``drc`` check of ``signoff/sakmix_core.toml`` with none of
the failures below.

Failures and fixes
------------------

=========  ===============================================  ==============================================
Rule       Cause                                            Fix
=========  ===============================================  ==============================================
M2.b       Gate risers 0.3 um wide left 5 nm notches        Risers are 0.72 um wide and swallow the
           against the gate contacts' Metal2 at 0.255 um    contacts next to the device centre.
           either side of a device's centre.
M2.d       The unused second gate contact of each           Each inverter device has one gate contact,
           single-finger inverter device is below the       the one facing the other device.
           Metal2 minimum area of 0.144 um2.
M1.b,      Single-finger devices of 0.5 um and 1 um leave   The inverter's sources and drains stay on
M2.b       under 0.21 um between the generator's            Metal1, through stubs narrow enough to keep
           drain Metal2 and its gate contact.               0.18 um from the gate contacts.
M2.c1      Via1 drawn as large as its Metal2 strip gave     Via1 and Via2 lie 0.06 um inside the strip
           5 nm of endcap enclosure.                        at both ends.
M2.d       Half-height strips of the 3 um LO fingers were   Each strip keeps at least 0.75 um of Metal2
           0.11 um2 of Metal2.                              beyond its via.
Cnt.c,     Magic places tap contacts on a global grid, and  Tap strips are drawn as diffusion with the
Cnt.g2     a strip drawn as contact alone ended 25 nm       contact area 0.07 um inside it.
           past its last contact.
=========  ===============================================  ==============================================

The last failure appeared only when the script was rerun on a schematic with
other capacitor and switch sizes, which is how every size change will reach
the layout.
