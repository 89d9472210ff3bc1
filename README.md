# sakmix

sakmix is a two-range charge-sampling downconversion mixer for the receive path of a software-defined radio, in IHP SG13G2 with sg13_lv devices at 1.2 V. A cascoded inverter transconductor turns the RF port voltage into a current, which LO+ and LO- switches steer into two pseudo-differential sampling paths. Each path integrates on a history capacitor Ch and on one of four rotating capacitors Cr for N LO cycles, so the output rate is 300 MS/s from both a 2.4 GHz LO (N = 8) and a 1.2 GHz LO (N = 4). Integrating N cycles is a moving average that cancels the 1/fLO loss of charge sampling, so gain and the Ch/Cr IIR corner are the same in both ranges. Each Cr is four 2 pF segments that integrate in parallel and are read stacked in series, which multiplies the sampled voltage by four, less what the middle nodes and the bus take. PMOS source followers drive the ADC.

```
 rf_in --+--||-- sakmix_gm --||Cc-- X' --[LO+]-- Y+ --+-- Ch+
         |                          |                 +--[INT k]-- Cr+k (four segments, x4) --[RD k, stacked]-- read+ -- sakmix_sf -- out_p
       rppd 50                      +--[LO-]-- Y- -- (mirror image) ------------------------------------------ read- -- sakmix_sf -- out_n
 lo_in -- sakmix_lobuf --+-- LO+/LO- (AC-coupled, 0.75 V DC)
                         +-- sakmix_div4 (TSPC) -- clk -- sakmix_seq (SystemVerilog) -- phase[3:0] -- sakmix_retime -- INT, BPV, RD, RST, adc_clk
```

## Results

Figures from `signoff run signoff/sakmix.toml` inside `.ci/run` on a clean clone of commit 7d5be8d, with an empty HOME, with the sampler core drawn and extracted (capacitance only) and the other blocks as transistor schematics, at the corners tt, ss_cold, ss_hot and ff_cold. `.ci/run` passed in 48 minutes on 8 cores. The sign-off of signoff/sakmix.toml ended in SIGNOFF OPEN (50 of 53 rows met, every failure listed in `signoff/pending`) and that of signoff/sakmix_core.toml in SIGNOFF PASS. The worst corner is named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain at tt, 2.4 GHz LO | at least 18 dB | 24.73 dB | tt | met, extracted core |
| Conversion gain, 2.4 GHz LO, N = 8 | at least 18 dB | 22.14 dB | ss_hot | met, extracted core |
| Conversion gain, 1.2 GHz LO, N = 4 | at least 18 dB | 23.21 dB | ss_hot | met, extracted core |
| Gain step between the ranges | at most 3 dB (stretch 1 dB) | 1.21 dB | ss_cold | met, stretch missed, extracted core |
| Model against transistors, gain, 2.4 GHz LO | at most 1 dB | 0.11 dB | ss_cold | met, model and extracted core |
| Model against transistors, gain, 1.2 GHz LO | at most 1 dB | 0.39 dB | ss_cold | met, model and extracted core |
| Alias below the wanted tone, 2.4 GHz LO | at least 25 dB | 27.08 dB | ff_cold | met, model |
| Alias below the wanted tone, 1.2 GHz LO | at least 25 dB | 27.57 dB | ff_cold | met, model |
| In-band IIP3, 2.4 GHz LO | at least -15 dBm | -6.02 dBm | ss_cold | met, model |
| In-band IIP3, 1.2 GHz LO | at least -15 dBm | -12.09 dBm | ss_cold | met, model |
| Rotation-pattern spur, 10 mismatch samples | at most -50 dBc | -64.49 dBc | tt, sample 2 | met, model |
| Model against the closed-form gain, N = 1 | at most 0.5 dB | 0.054 dB | | met, model |
| Power, analog blocks, 2.4 GHz LO | at most 15 mW | 8.15 mW | tt | met, extracted core |
| Power, sequencer, flow report | | 0.469 mW | typical library | routed sequencer |
| Power in all | at most 15 mW | 8.62 mW | tt | met |
| Sequencer setup and hold slack, 600 MHz, 5 % derate | at least 0 | 0.0095 ns, 0.032 ns | fast library | met, routed sequencer |
| Sequencer routing violations | 0 | 0 | | met, routed sequencer |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | RTL | met |
| Bias loop phase margin | at least 45 deg | 90.5 deg | ff_cold | met, schematic |
| Bias settling after the supply ramp | at most 20 us | 4.62 us | ss_cold | met, schematic |
| Divider ratio after the supply ramp | 3.95 to 4.05 | 4.000 | all | met, schematic |
| DSB noise figure, estimate from .noise and kT/C (stretch) | at most 12 dB | 7.27 dB | ss_hot | met, estimate, extracted core |
| Alias above the LO on transistors, 2.4 and 1.2 GHz LO (project rows) | at least 25 dB | 26.86, 27.82 dB | ff_cold | met, extracted core |
| Alias below the LO on transistors, 2.4 and 1.2 GHz LO (project rows) | at least 25 dB | 26.09, 27.87 dB | ff_cold | met, extracted core |
| Model alias against the transistors', above the LO (project rows) | at most 1 dB | 0.22, 0.24 dB | ff_cold | met, model and extracted core |
| Model alias against the transistors', below the LO (project rows) | at most 1 dB | 0.15, 0.42 dB | ff_cold | met, model and extracted core |
| Input return loss, 2.4 and 1.2 GHz (project rows) | at least 10 dB | 10.07, 14.97 dB | ff_cold | met, schematic |
| Follower current source Vds in the whole-mixer run (project row) | at least 0.3 V | 0.309 V | ss_cold | met, extracted core |
| Output hold after adc_clk rises, both ranges (project row) | at least 100 ps | 212 ps | ss_hot | met, extracted core |
| Charge lost per LO cycle (project row) | at most 2.7 % | 3.13 % | ff_cold | open, extracted core |

The four planted faults of signoff/sakmix.toml and the layout fault of signoff/sakmix_core.toml are caught: a decimal slip in the transconductor's cascode bias (gm saturation margin), Cc's bottom-plate estimate entered in the wrong unit (the model's alias row, through the parameters the model bench extracts), a reset strap on the read line in the layout (LVS), and a first slot one clock short in the sequencer (the sequencer bench). `doc/datasheet.rst` gives every row at every corner.

`make alias` runs the wanted and alias tones on transistors, above and below the LO, at all four corners (CI runs them at ff_cold inside the conversion bench). Its record in doc/records/alias.txt, made on commit 8ff1c73 (the revised design before the core's control lines were grouped by capacitor), gives 26.88 to 29.95 dB (high range) and 27.83 to 31.25 dB (low range) above the LO, and 26.15 to 28.75 dB and 27.86 to 30.10 dB below it, the lowest of each at ff_cold, all on transistors with the core extracted. `make model-iip3` and `make model-alias` keep the model's full sweeps in doc/records (commits 06d2bb1 and f38e980), with the model's 1 dB compression at -19.3 to -19.8 dBm a tone (high range) and -24.9 to -25.9 dBm (low range), and `make crossed` (doc/crossed.rst) runs the block benches at the crossed corners of the specification's ranges.

## Use

```
make conversion     # both ranges at the typical corner, through signoff sim
make test           # tests of the measurement code and the sequencer
```

`make conversion CORNER=ss_cold` runs another corner. `make layout` draws the sampler core into build/layout and writes the merged netlist of its extraction that the benches simulate. `make alias` runs the transistor alias bench at all four corners and keeps its output in doc/records/alias.txt. `make model-iip3` and `make model-alias` run the real-number model's full two-tone sweep (from -45 dBm to 1 dB compression) and alias sweep (across the output band and at every alias of fLO plus and minus multiples of fout) at all four corners, each with parameters from block simulations at its corner, and keep them in doc/records. `make signoff` runs the whole sign-off of signoff/sakmix.toml (signoff/sakmix_core.toml holds the drawn core alone, with its DRC and LVS).

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, where each open row gives its reason.

It also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout with its Python module, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it uses and checks for the rest.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top cell sakmix.spice |
| rtl/ | the rotation sequencer and its co-simulation top |
| model/ | the real-number model of the sampler, its testbench, measurements and sweeps |
| flow/ | the script, configuration and constraints that take the sequencer through OpenROAD |
| layout/ | the Magic script that draws sakmix_core from its schematic, and the finger merge of its extraction |
| benches/ | ngspice decks, the conversion-gain measurement and the model's parameter extraction |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| tests/ | tests of the measurement code, the sequencer testbench, test inputs in cases/ |
| doc/ | datasheet, design review, design notes, records of the longer sweeps |
