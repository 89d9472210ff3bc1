Retime hand-over and the output hold time
=========================================

Symptom
-------

A change of sakmix_retime that turned RST off one slot before INT rises,
instead of two, brought the next INT 0.47 ns after the sampling edge instead
of 0.73 ns at tt and trimmed the drivers to 0.49 mW. In the whole mixer
(``signoff run`` of ``.ci/run``, extracted core) out_p - out_n then moved by
0.1 % of the output tone within 2 to 20 ps of most adc_clk rising edges at
ss_cold and ss_hot, where it had held for 440 ps at ss_hot before. At tt it
held for 143 ps.

Cause
-----

No run has isolated it. The likely path is that the RST edges of the new
timing fall at the clock edge that also raises adc_clk, and a RST edge kicks
vcm, from which the stack return level of the read is divided, so the read
bus moves while the ADC samples.

Fix
---

The change was taken back, so RST stays on for slots k+2 and k+3 as before,
although a later run of the earlier retime at ss_cold also moved the output
within 8 to 10 ps of most edges, so the change was not the whole cause. That
cause was found later: the retime drivers were too weak for the drawn core's
wiring, so the output was still settling when adc_clk rose
(``doc/notes/retime-driver-load.rst``). The hand-over gap stands in
``signoff/pending``. A hand-over fix must keep the RST edges away from the
adc_clk edge, and the output_hold row checks it.
