# sakmix

sakmix is a two-range charge-sampling downconversion mixer for the receive path of a software-defined radio, in IHP SG13G2 with sg13_lv devices at 1.2 V. A cascoded inverter transconductor turns the RF port voltage into a current, which LO+ and LO- switches steer into two pseudo-differential sampling paths. Each path integrates on a history capacitor Ch and on one of four rotating capacitors Cr for N LO cycles, so the output rate is 300 MS/s from both a 2.4 GHz LO (N = 8) and a 1.2 GHz LO (N = 4). Integrating N cycles is a moving average that cancels the 1/fLO loss of charge sampling, so gain and the Ch/Cr IIR corner are the same in both ranges. Each Cr is two halves that integrate in parallel and are read stacked in series, which doubles the sampled voltage. PMOS source followers drive the ADC.

```
 rf_in --+--||-- sakmix_gm --||Cc-- X' --[LO+]-- Y+ --+-- Ch+
         |                          |                 +--[INT k]-- Cr+k (two halves, x4) --[RD k, stacked]-- read+ -- sakmix_sf -- out_p
       rppd 50                      +--[LO-]-- Y- -- (mirror image) ------------------------------------------ read- -- sakmix_sf -- out_n
 lo_in -- sakmix_lobuf --+-- LO+/LO- (AC-coupled, 0.75 V DC)
                         +-- sakmix_div4 (TSPC) -- clk -- sakmix_seq (SystemVerilog) -- phase[3:0] -- sakmix_retime -- INT, BPV, RD, RST, adc_clk
```

## Results

@RESULTS@

## Use

```
make conversion     # both ranges at the typical corner, through signoff sim
make test           # tests of the measurement code and the sequencer
```

`make conversion CORNER=ss_cold` runs another corner. `make layout` draws the sampler core into build/layout, `make alias` runs the transistor alias bench at all four corners and keeps its output in doc/records/alias.txt, and `make signoff` runs the whole sign-off of signoff/sakmix.toml (signoff/sakmix_core.toml holds the drawn core alone, with its DRC and LVS).

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, where each open row gives its reason.

It also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout with its Python module, and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages it uses and checks for the rest.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top cell sakmix.spice |
| rtl/ | the rotation sequencer and its co-simulation top |
| layout/ | the Magic script that draws sakmix_core from its schematic |
| benches/ | ngspice decks and the conversion-gain measurement |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| tests/ | tests of the measurement code, the sequencer testbench, test inputs in cases/ |
| doc/ | datasheet, design review, design notes, records of the longer sweeps |
