# Real-number model of the sampler

sakmix_model (sakmix.sv) is a real-number SystemVerilog model of the transconductor, the LO switches and the two pseudo-differential sampling paths, with the stacked read and the source followers. It runs in Icarus (`iverilog -g2012`) and steps charge at every LO edge, with substeps inside each half-cycle for the integral of the transconductor current. N is not a parameter. The phase input sets which Cr integrates, so N is the number of LO cycles between phase changes, and the sequencer or a counter sets it.

## Operation

While LO is high the transconductor drives Y of the + path, and while it is low Y of the - path. On each substep the current into X' is the fit of the parameter file, evaluated at the RF port voltage and at the voltage of X'. The fit's own linear vx term is replaced by -vx/Rp. X' is a node of its own, with Cp to ground and ron to Y of the connected path. Y holds Ch, and the active Cr hangs from Y through the resistance of its INT and BPV switches (cr_ohm). Over a substep the current is held, and the differences V(X') - V(Y) and V(Y) - V(Cr) relax as the RC network of ron, Cp, Ch, cr_ohm and Cr sets them, so the charge on each capacitor is exact for the held current. A second pass takes the current at the mean voltage of X' over the substep. Without Cp or ron, X' follows V(Y) + i ron. With cr_ohm zero, Cr and Ch are one node. The path off the LO keeps sharing charge between its Ch and Cr.

The sample is the voltage of Cr at the sampling instant, which is the fall of BPV on the transistors. It lies sample_delay after a rising LO edge. A phase change is taken at the first sampling instant after the LO edge that sees it, so every Cr holds exactly N LO cycles, whichever LO edge the driver moves phase on. At that instant the Cr that was integrating leaves with its charge and is read, and the Cr named by phase joins Y with no charge, through cr_ohm. An instant that falls on an LO edge is taken ahead of the edge's Cp exchange.

At each LO edge, Cp, which holds the voltage of X' at the end of the half-cycle just ended, shares its charge with Y of the path now connected. The strobe rises on the edge after a read and falls on the next one.

A read stacks the segments of the Cr in series onto the read bus, which keeps its charge from the read before. The outputs are the read-bus voltages times the follower gain. Every voltage is a deviation from the quiescent point.

Where the window's edges fall against the LO sets which of the two aliases at the output rate is the deeper. The window of N cycles of a square wave has a second term from the LO's negative frequency, and its phase against the main term follows the window's edges. With the edges on an LO edge, the alias below the LO lies 2.7 dB (N = 8) and 5.0 dB (N = 4) under the one above it; a quarter period later the order turns. The lag of Cr behind Y smooths the window's edges, which takes part of that difference away.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| lo | input | logic | LO, high connects the + path |
| phase[3:0] | input | logic | one-hot, names the integrating Cr; 0000 leaves Ch alone |
| rf | input | real | RF port voltage as the transconductor sees it, updated every substep |
| out_p, out_n | output | real | follower outputs |
| strobe | output | logic | one pulse per output sample, while out_p and out_n hold it |
| read_index[1:0] | output | logic | the Cr of the last read |
| read_cycles | output | int | LO cycles that Cr integrated |

Without a call of the task configure(path) the model keeps its defaults (Gm 50 mS, Rp 3 kohm, Cp 175 fF, Ch 11.2 pF, Cr 8 pF, read bus 60 fF, ron 100 ohm, Cr joined to Y, the sampling instant on the rising LO edge, follower 0.85), which is enough for the sequencer testbench. The counters outside_fit (substeps outside the fit's span), phase_errors (codes that are not one-hot) and substeps are read hierarchically.

## Parameters

model.py writes the model's configuration for one range of the parameter dictionary, one key a line. Every key must be present, and an unknown key or an unreadable line stops the run.

| Key | Source in the parameter dictionary |
|---|---|
| in_scale, x_scale, c J K VALUE | ranges.RANGE.gm, the fit i = sum c[j][k] (vin/in_scale)^j (vx/x_scale)^k |
| vin_span, vx_span | ranges.RANGE.gm, where the fit holds |
| rp_conductance | 1/ranges.RANGE.rp_ohm, zero when rp_ohm is null (open) |
| cp | ranges.RANGE.cp_f |
| ron | ron_ohm |
| cr_ohm | cr_ohm, the INT and BPV switches of one Cr in series, its segments in parallel; zero joins Cr to Y |
| sample_delay | ranges.RANGE.sample_delay_s, the BPV fall after the rising crossing of the LO gates, within one LO period |
| ch, cr | ch_f, cr_f (+ path, then - path) |
| read_gain, read_memory | read_gain, read_memory (+ path, then - path): each capacitor's read puts read_gain times its sample on the bus, plus read_memory times the bus's last level |
| sf_gain | sf_gain |

The testbench (sakmix_model_tb.sv) takes the LO frequency, N, the phase driver, the substep count, the number of samples, the fit's delay_s and up to eight tones from a second file. The phase driver is either the sequencer (rtl/sakmix_seq.sv) on a divide-by-4 of the LO, for N = 8 and 4, or a plain counter for any N. Each substep holds the mean of the port voltage over the substep, so the charge of the linear current is exact for any substep count, and the tones reach the model delay_s late. With the default of 8 substeps a half-cycle the third-order products of the test case (tests/cases/model_params_case.json, high range, -35 dBm a tone) lie within 0.03 dB of a run with 32 substeps.

## Commands

| Command | Prints |
|---|---|
| `python3 model/check.py` | closed_form_error_db for each of five LO frequencies from 0.24 to 2.4 GHz, n_gain_error_db for N = 2, 4 and 8 |
| `python3 model/sweep.py figures PARAMS.json` | gain_RANGE_db, alias_RANGE_db and iip3_RANGE_dbm of each range |
| `python3 model/sweep.py spur PARAMS.json` | spur_dbc of each range |
| `python3 model/sweep.py alias PARAMS.json` | gain at every 1/32 of the output rate across the band, and the rejection of each alias at fLO plus and minus multiples of the output rate |
| `python3 model/sweep.py iip3 PARAMS.json` | two-tone records from -45 dBm a tone in 2 dB steps up to 1 dB compression, then iip3_RANGE_dbm and compression_RANGE_dbm |

Each exits non-zero if a run fails. Runs write their files into --folder, else into $SIGNOFF_DIR under a signoff bench, else into a temporary folder.

## Measurements

Gain is the differential output over the RF port voltage, fitted at the output tone over 32 samples after 16 of settling, with the fit of benches/gainfit.py. The wanted tone is at fLO + fout/32 and the alias tone at fLO + fout + fout/32, and alias rejection is the difference of their gains.

In-band IIP3 takes two tones at bins 8 and 9 of a 256-sample record after 64 of settling, with their third-order products at bins 7 and 10. Power is the available power of the 50 ohm source, EMF_peak^2/(8 x 50 ohm), with the port voltage port_ratio times the EMF. The floor is the rms of the bins that no product up to fifth order reaches. The intercept is taken from the lowest power, from -45 dBm in 5 dB steps, at which both products lie 20 dB above the floor and both tones within 1 dB of their gain 20 dB lower. The worse side is reported.

The rotation spur is the largest component at the wanted tone plus a multiple of fout/4, against the wanted tone, in a 128-sample record after 64 of settling.

The closed-form check uses Gm 20 mS, Ch 10 pF, Cr 500 fF, Rp 10 kohm and Cp 10 fF at N = 1, a tone fout/1024 from the LO and 200 samples of settling. It compares the gain on the capacitors with equation (10) of Z. Ru, E. A. M. Klumperink and B. Nauta, "Discrete-Time Receivers for Software-Defined Radio: Challenges and Solutions", Section IV. With Rp open and Cp zero at 2.4 GHz it compares the gain rise from N = 1 with 20 log N.

Equation (10) charges Cp and Rp with the same voltage as Cr. In the model they leak the voltage of Y, which rises through each slot from Ch/(Ch + Cr) of the last sample, so the model's gain lies above equation (10) where Ch is not large against Cr. On the test case with a linear transconductor and no switch resistance (Ch 1.4 Cr) the model gave 1.06 dB more than equation (10) in the high range and 0.85 dB more in the low range. At N = 1 with Ch 20 Cr, check.py gave errors of 0.016 to 0.050 dB.
