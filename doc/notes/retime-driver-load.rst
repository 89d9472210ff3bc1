Retime drivers against the drawn core's wiring
==============================================

Symptom
-------

With the drawn core extracted, out_p - out_n moved by 0.1 % of the output
tone within 8 to 10 ps of 50 of 64 adc_clk rising edges at ss_cold
(``signoff sim`` of the conversion bench). The output was still settling when
adc_clk rose: in the high range the differential output crept by 0.5 mV in the
0.2 ns after the edge, and in the low range by 0.35 mV.

Cause
-----

Waveforms of a 40 ns copy of the ss_cold conversion deck, with the controls,
the read buses and the stack nodes saved, showed each control of sakmix_retime
taking 0.7 to 1.5 ns to swing. The drivers had been sized against
``benches/retime.sp``, which loaded each control with the gates of its switches
and 40 fF of wire. The extraction of the drawn core adds about 0.2 pF of wiring
to each control, about three quarters of it coupling to the neighbouring control
lines, so INT and BPV carry about 0.73 pF, RST 0.6 pF and RD 0.37 pF. RD, from
a 2.4 um PMOS, took 1.5 ns to rise; its upper switch, whose source sits on the
bus near 0 V, turned on 0.3 V of gate before the lower one, whose source sits on
the 0.2 V stack return, so the stack first lifted the bus and then pulled it
down by about 0.13 V as the lower switch closed. The slow INT fall held RD
back, so a read began only 1 to 1.5 ns before adc_clk; the read buses had
settled by the edge, but the followers into the 0.5 pF of the ADC had not.

Fix
---

- ``benches/retime.sp`` now drives the drawn core itself (the extracted
  netlist under signoff) with the 40 fF wires of the top cell, so the retime
  figures are taken at the load that the controls really see.
- The output drivers are sized for that load: BPV 16/8 um, INT 8/16 um, RST
  6/12 um and RD 4/8 um (NMOS/PMOS), with their predrivers scaled.
- RD now falls after its next phase through a delay of two long-channel
  inverters, so the read bus holds after adc_clk rises on the same clock edge;
  RD rises on the free signal of its own capacitor, which comes later than the
  delayed phase.
- Each RD also waits for the read before it to be off, so two stacks never
  share the bus, and ``benches/retime_measure.inc`` prints that hand-over as
  one more gap of each capacitor. The read switches turn on near 0.43 V of gate
  with the bus at 0 V, so RD edges are now timed at 0.3 V instead of 0.75 V,
  which had made the gaps after RD rose look longer than they are.

The retime bench then gives the read 2.05 ns before adc_clk at ss_cold (1.02 ns
before) and the bus holds for 0.45 to 0.90 ns after it (``signoff sim`` of the
retime bench at ss_cold, tt and ff_cold, extracted core). The retime power on
this load is 1.0 mW at tt against the plan's 0.5 mW; 0.93 mW of it is the
drawn core's load, which the old drivers drew as well.
