Output hold with the four-segment read
======================================

Symptom
-------

The row output_hold asks that out_p - out_n hold within 0.1 % of the output
tone for at least 100 ps after each rising edge of adc_clk. The two-half read
held it with 128.7 ps at ss_cold and 291.6 ps at ss_hot. With the
four-segment read, ``signoff sim signoff/sakmix.toml conversion --corner C``
(extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Design
     - ss_cold
     - ss_hot
   * - four segments, followers 60 um at 100 uA, vrd 0.175 V
     - 39.6 ps
     - 20.4 ps
   * - followers 80 um at 125 uA, vrd 0.140 V
     - 137.7 ps
     - 32.4 ps (32 of 64 edges short)
   * - n path mirrored on the p path, followers 100 um, vrd 0.132 V
     - 76.9 ps (1 of 64 edges short)
     - 37.9 ps (29 of 64 edges short)
   * - as above, adc_clk held back by about 0.22 ns
     - 44.9 ps (9 of 64 edges short)
     - 184.8 ps

Cause
-----

Two effects meet at the adc_clk edge. At ss_hot the output is still settling
when adc_clk rises: the read of a 0.5 pF stack through five 5 um switches
and the followers leave about 1 mV/ns of slope 2 ns after RD rises, against
the 0.6 mV/ns that 100 ps at 0.06 mV allows. Holding adc_clk back gives the
read about 0.22 ns more, which clears ss_hot. At ss_cold the failing edges are
all reads of one capacitor, and the output there moves 0.1 to 0.25 ns after
the edge by up to 0.2 mV, with a sign that follows the signal. The INT and
RST edges of the capacitor just sampled come then, and they couple into the
stack being read. The stacked capacitance of four 2 pF segments is a quarter
of the two-half stack's, so the same coupling moves the bus four times as
far. Holding adc_clk back moved those edges closer to it.

Fix
---

Not made yet. The design keeps adc_clk held back, which clears ss_hot, and
the row stands in ``signoff/pending`` with its figure. What remains is to
find the coupling path between the INT and RST lines of one capacitor and the
read stack beside it in the drawn core, and shield it, or to time those edges
away from the read's end.
