Divider first stage at 3.6 GHz
==============================

``sakmix_div4`` is two TSPC flip-flops, each with its inverted output fed
back to its input, and an output buffer for the 60 fF clk load.

Cause
-----

In the first netlist both flip-flops used 1 um devices and the first
flip-flop clocked the second directly. At ss_cold with a 3.6 GHz LO the
first output swung only from 0 V to 0.8 V under the clock load of the
second stage, and the second flip-flop did not toggle (``signoff sim`` of
``benches/divider.sp`` with ``--at flo=3.6g``, schematic).

Fix
---

The first flip-flop uses 2 um devices (1 um for the input NMOS), and a
0.5/1 um inverter between the stages takes the second flip-flop's clock load
off it. The second flip-flop keeps 1 um devices. The divider then gives a
ratio of 4.000 at ss_cold from a 3.6 GHz LO and draws 0.16 mW at tt from a
2.4 GHz LO (same bench, schematic).

The operating point of this bench failed to converge at ss_cold until the
deck set ``rshunt=1e9``, because the TSPC stacks leave internal nodes with
no DC path. The 1 Gohm shunts carry about 1 nA and do not change the
figures.

Present LO buffer
-----------------

The check above ran on the first LO buffer. With the present
``sakmix_lobuf`` driving the divider, ``benches/divider.sp`` at ss_cold gives
a ratio of 4.000 with the LO at 2.4, 3.0 and 3.3 GHz, but at 3.6 GHz clk has
no rising edge at all in the 50 ns window. The buffer's lo_clk output then
swings only from -0.07 V to 0.66 V on the 1.08 V supply, so the first
flip-flop never toggles. The divider's 3.6 GHz margin at ss_cold is therefore
not met with this buffer. It needs a stronger lo_clk driver in the buffer or
a lighter clock load in the first flip-flop, and no run has yet separated the
two.
The ratios come from ``signoff sim benches/crossed.toml divider --corner
ss_cold --at flo=...`` on the schematic, and the lo_clk swing from a copy of
the same deck with its waveforms saved.

The LO buffer has changed since (a balanced taper and a partly resistive
release delay, ``doc/notes/lo-overlap-slow-corners.rst``). On commit 77c8f02
the same command with ``--at flo=3.6g`` gives a ratio of 4.0001 at tt, but at
ss_cold and ss_hot clk has no rising edge in the last 50 ns of the run, so the
bench's measures fail. The lo_clk swing was not saved in these runs, and the
fix is still open.
