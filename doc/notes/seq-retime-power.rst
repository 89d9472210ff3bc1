Retime power over budget
========================

Symptom
-------

The first netlist of ``sakmix_retime`` drew 0.645 mW at tt in the high range
(``signoff sim`` of bench ``benches/retime.sp``, schematic), against the
0.5 mW budget of the block. Every timing figure passed, and the smallest
non-overlap gap was 219 ps.

Cause
-----

About 0.26 mW of the supply current charges the switch gates and wires that
the core presents. With their sources at vcm, the sg13_lv_nmos switches take
only about 0.55 fF of gate charge per micrometre of width, so the controls of
one capacitor load the block with roughly 0.6 pF in all. The output inverters
had been sized for several times that load, with a three-stage taper, and the
phase registers used 0.5 um transmission gates clocked at 600 MHz. The driver
parasitics, their crowbar current and the clock load together took nearly as
much power as the loads.

Fix
---

The output stages of int, rst and rd were reduced to 2/4 um, 3/6 um and
1.2/2.4 um, each driven by one small pre-driver or gate. The register
transmission gates and keeper inverters were reduced to 0.3 um and the adc_clk
output to 1/2 um. The gaps stay far above 50 ps, because each control waits
for the feedback from its loaded neighbours whatever the driver size.

The sizing reached 0.480 mW at tt, but the fix for the sampling skew (see the
sampling skew note) added a wide clock-driven path to every bpv driver and a
stronger clock buffer, and the block drew 0.507 mW at tt.

Breakdown
---------

With each group of the block on its own supply source (a copy of the bench,
nominal, tt, high range, before the trim below), the 0.507 mW split as
follows:

================================================  ========
Group                                             Power
================================================  ========
INT, BPV, RD and RST output stages with the load  0.315 mW
clock buffers (cb, ck)                            0.062 mW
adc_clk gate, its register and latch, the load    0.043 mW
rest of the control logic                         0.040 mW
bpv gate and pre-driver                           0.029 mW
phase registers                                   0.018 mW
================================================  ========

The switch gates and wires alone take about 0.25 mW of the first group. A
wider rst gate and a wider bpv pre-driver NMOS were tried against crowbar
current in the output stages and only added power, so the remainder is
mostly the capacitance of the drivers themselves and of the clock net.

Trim
----

Devices off the sampling edge were made smaller: the AOI211 pull-up to
0.5 um, the bpv output PMOS to 2 um (bpv rises long after rd falls), the int
output stage to 1.5/3 um, the rst output stage to 2.5/5 um, the clock buffer
NMOS to 1.5 um (the sampling edge comes from ck rising) and the adc_clk gate PMOS to 1 um.
The NOR3 that now sets RST (see the hand-over note) added about 3 uW at its
first size.

============================  ===================  ===================
Case (schematic)              Before trim          After trim
============================  ===================  ===================
tt, high range                0.507 mW             0.493 mW
ss_cold, high range           0.413 mW             0.402 mW
ff_cold, high range           0.619 mW             0.604 mW
tt, low range                 0.463 mW             0.453 mW
tt, 20 mismatch samples       0.507 to 0.508 mW    0.493 mW
============================  ===================  ===================

Figures come from ``signoff sim signoff/sakmix.toml retime`` at each corner,
the low range with ``--at range_hi=0``, and the mismatch row from the same
20 seeds as the skew. The budget of 0.5 mW at tt holds with 7 uW to spare.
