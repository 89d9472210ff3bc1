Source-follower headroom
========================

Each PMOS follower sits in its own n-well tied to its source, so its output
is the read bus plus its source-gate voltage, and its current source has
whatever is left of the supply. With the bus at the stack return level (about 0.14 V at ss_cold) and the supply at 1.08 V, every 10 mV of source-gate
voltage is 10 mV of current-source headroom. In the whole-mixer run at
ss_cold the outputs sit 35 to 40 mV above the static bench, and higher still
at the peak of the test tone, because charge injection lifts the read bus,
and a deeper stacked read injects more.

Design
------

The followers are 100 um wide (l=0.13u) and run at 125 uA each, from current
sources of 25 um at l=0.5u copied from the 50 uA bias diode. The follower
stage draws 300 uA in all, 0.36 mW at 1.2 V. The stack return vrd sits at
0.377 vcm (0.132 V), 43 mV under the earlier equal divider, and every
millivolt of it is a millivolt of headroom. The row follower_headroom reads
the whole-mixer run, at the highest output sampled in each range.

The 80 um version below gave the figures of the next paragraph.

With vrd at 0.14 V, ``signoff sim signoff/sakmix.toml follower --corner C
--samples 0 -j 1`` gives vds_v of 0.396 V at ss_cold and 0.474 V at ss_hot
(the extracted core, the schematic follower). The 60 um follower at 150 uA
gave 0.376 V at ss_cold. The current was raised because a rising output is
driven by the current source alone, and at 100 uA the output missed the
0.02 % settling of the read at ss_hot (see the note on the four-segment
read). The width was raised to give back the source-gate voltage that the
current costs.

Whole-mixer runs
----------------

``signoff sim signoff/sakmix.toml conversion --corner C`` on the revised
design with the extracted core gave the current source's Vds at the highest
output sampled in either range:

.. list-table::
   :header-rows: 1

   * - Followers and stack return
     - ss_cold
     - ss_hot
   * - 60 um at 100 uA, vrd 0.175 V
     - 0.273 V
     - 0.349 V
   * - 80 um at 125 uA, vrd 0.140 V
     - 0.293 V
     - 0.370 V
   * - 100 um at 125 uA, vrd 0.132 V, n path mirrored on the p path
     - 0.307 V
     - 0.388 V

In operation the buses sit 60 to 80 mV above vrd at ss_cold, from the
charge that the BPV and RD switches inject into the four stacked segments
and from the test tone's peak, so the static bench, which holds the bus at
vrd, reads about 90 mV high. A lower vrd is bounded by read_leak at ff_cold
and 85 C (0.78 % of the 1 % with vrd at 0.132 V), and a wider follower by
its load on the read bus.

Earlier results
---------------

The figures below are for the 60 um followers with vrd at 0.175 V. They come
from the schematic, through ``signoff sim
signoff/sakmix.toml follower --corner C --samples 0 -j 1`` on the netlist of
this change. The earlier followers (40 um at 150 uA) are in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - vds_v (V)
     - 0.584 (0.537)
     - 0.438 (0.388)
     - 0.360 (0.323)
     - 0.721 (0.679)
   * - sf_gain
     - 0.949 (0.943)
     - 0.946 (0.938)
     - 0.946 (0.937)
     - 0.949 (0.944)

Attempts
--------

Each attempt was run in ngspice on the follower deck as ``signoff sim``
writes it at ss_cold, with the candidate follower in place. The gate load is
the current into the bus at 10 MHz for one follower, and the settling error
is the output at 3.33 ns after a 0.2 V step of the bus (0.05 to 0.25 V),
against its value 16 ns later. The figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Follower, current
     - vds_v at ss_cold (V)
     - bus 0.1 V higher (V)
     - gate load (fF)
     - settling error, rising, ss_cold
   * - 40 um, 150 uA (earlier)
     - 0.323
     - 0.230
     - 16.5
     - 1.5e-3
   * - 40 um, 100 uA
     - 0.343
     - 0.249
     - 16.5
     - 0.8e-3
   * - 40 um, 60 uA
     - 0.365
     - 0.270
     - 16.5
     - 4.9e-3
   * - 60 um, 100 uA (chosen)
     - 0.360
     - 0.266
     - 24.0
     - 0.6e-3
   * - 80 um, 100 uA
     - 0.371
     - 0.277
     - 31.7
     - 0.5e-3
   * - 100 um, 80 uA
     - 0.387
     - 0.292
     - 39.2
     - 0.5e-3
   * - 150 um, 80 uA
     - 0.400
     - 0.305
     - 58.3
     - 0.5e-3

At ss_cold and -40 C the follower runs in weak inversion, where its
source-gate voltage falls by about 42 mV for each factor of e in current
density. 0.40 V in the static bench takes about 0.55 uA per um, which at the
current that settling needs puts 150 um on the bus, 58 fF against 16.5 fF
before. Below 100 uA the rising step, which only the current source drives,
no longer settles in a slot. A longer follower (l=0.2u to 0.5u at 40 um)
gave no lower source-gate voltage (0.555 to 0.581 V against 0.562 V). The
60 um follower takes 0.360 V, 37 mV more than before, for 7.5 fF more on the
bus.

Open points
-----------

The static bench misses the 0.40 V aimed at by 40 mV. With the 35 to 40 mV
lift of the whole-mixer run, the current source keeps about 0.32 V at the
mean, and with the bus 0.1 V above the return level it keeps 0.266 V at
ss_cold. A row on the whole-mixer level, which the design review asks for,
is the one that must decide. The same 0.2 V step leaves a rising error at the end of the slot of 0.9e-3 (tt), 1.7e-3
(ss_hot), 0.6e-3 (ss_cold) and 0.4e-3 (ff_cold), against 1.8e-3, 3.0e-3,
1.5e-3 and 1.1e-3 with the earlier followers. Settling to 0.1 % at ss_hot is
therefore not shown by these runs, for either design.
