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
stronger clock buffer. The block now draws 0.507 mW at tt, 0.413 mW at
ss_cold and 0.619 mW at ff_cold in the high range, and 0.463 mW at tt in the
low range. The budget is not met at tt by 7 uW. The load and adc_clk take
about 0.32 mW of this, so a further cut must come from the clock tree and the
register.
