# STRAPIPE8

STRAPIPE8 is an 8-bit, 10 MS/s pipeline ADC hard IP for SKY130 at 1.8 V. It converts a 1 Vpp differential input against a 0.5 V differential reference with six 1.5-bit stages and a 2-bit flash, and has no front-end sample-and-hold. Its comparators are dynamic latches without a preamplifier or sampling capacitor, whose decision levels of plus and minus Vref/4 are set by the width ratio of their native triode input devices (Cho and Gray, A 10-bit, 20-MS/s, 35-mW Pipeline A/D Converter, section II.C). Digital error correction in SystemVerilog adds the overlapping digits into the output code.

```
 INP/INN --+--> stage 1 --> stage 2 --> stage 3 --> ... --> stage 6 --> flash (2 b)
           |     | 2 b        | 2 b       | 2 b               | 2 b        | 3 b
           |     +------------+-----------+------- D[14:0] ---+------------+
 REFP/REFN/VCM --> MDACs, comparators        |
 IBIAS --> bias --> OTAs                     v
 CLK --> clockgen --> p1 p1e p2 p2e      correction (SystemVerilog) --> DOUT[7:0]
```

## Results

Figures from `signoff run signoff/strapipe8.toml` in CI (`bash .ci/run` on a clean clone) at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). Stages 1 and 2 run from the extracted stage_core, ota_main_loop from the extracted ota_main with the extracted stage_core as its next stage, and every comparator_quarter from its extraction, each in its merged form. The bias, clock generator, switch drivers, stages 3 to 6 apart from their comparators and the flash are schematics, which is why signoff labels every row "on the schematic". The worst corner is named, and what is not built or not met is listed in signoff/pending.

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| SNDR at tt, 64 samples of a 23-cycle sine at -1 dBFS | at least 46 dB | 48.45 dB | tt | core extracted |
| SNDR at every corner | at least 43 dB | 47.21 to 48.87 dB | ss_cold | core extracted |
| power at tt, both supplies | at most 10 mW | 5.92 mW | tt | core extracted |
| stage-1 OTA DC gain | at least 60 dB | 67.76 to 72.42 dB | ff_hot | extracted |
| stage-1 OTA phase margin at beta 0.5 | at least 60 deg | 67.5 to 85.5 deg | ff_hot | extracted |
| stage-1 OTA CMFB phase margin | at least 60 deg | 71.1 to 78.2 deg | ff_hot | extracted |
| scaled OTA phase margin at beta 0.5 | at least 60 deg | 66.8 to 83.5 deg | ff_hot | schematic |
| scaled OTA CMFB phase margin | at least 60 deg | 71.3 to 78.2 deg | ff_hot | schematic |
| stage-1 residue error 40 ns into the amplify phase | at most 2 mV | 0.02 to 1.87 mV | ss_cold | core extracted |
| upper comparator level less +Vref/4, mean and 3 sigma of 30 samples | within 50 mV | -13.9 to +13.6 mV | ff_hot | extracted |
| lower comparator level less -Vref/4, mean and 3 sigma of 30 samples | within 50 mV | -15.4 to +16.8 mV | ss_hot | extracted |
| supply ripple spur, 2 mismatch samples a corner | at most -50 dBFS | -66.3 to -61.2 dBFS | ff_hot | core extracted |
| OTA output common mode 2 us after a 1 us supply ramp | at most 20 mV | 8.9 to 14.3 mV | ss_hot | core extracted |
| model SNDR less transistor SNDR, same record, noise off | at most 1.5 dB | 0.00 to 1.24 dB | ff_hot | model against core extracted |
| model INL from a ramp histogram, noise on (stretch) | at most 0.5 LSB | 0.34 to 0.47 LSB | ss_hot | model |
| model SNDR, 4096-sample sine of 1759 cycles, noise on (stretch) | at least 48 dB | 47.17 to 48.21 dB, unmet at ss_cold and ss_hot | ss_cold | model |
| correction bench around the model, mismatched codes | 0 | 0 | | RTL |
| reset test in Icarus, unknown output bits | 0 | 0 | | RTL |
| correction logic setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 37.65 ns and 0.109 ns | slow, fast | routed |
| correction logic detailed-route violations | 0 | 0 | | routed |

adc_sine also prints the stage-1 sampling instant, measured in its own run where the early phase of stage 1 falls: 0.49, 0.66, 0.63 and 0.37 ns after the CLK edge at tt, ss_cold, ss_hot and ff_hot, with about 0.1 ns of numerical spread (design notes, cost of the extracted cells). A moving input is sampled earlier than that, by 1.56, 2.12, 2.63 and 1.28 ns (the model bench's input_lag_ns), because the sampled charge reaches VCMI through the summing-node switches. The sine's phase is set so that an ideal quantizer at the effective tt instant gives 48.23 dB, below the median of all phases (design notes, sampling instant of a moving input). The first four recorded codes repeat 64 samples later at every corner.

The model bench also prints the model's SNDR for 20 ps of sampling instant (-0.09 to +0.51 dB) and for 0.1 LSB of level (-0.82 to +0.23 dB), and its worst SNDR over start phases of the record (46.07 to 47.23 dB). The transistor figure carries up to 0.87 dB of numerical spread (design notes, convergence study). The correction logic routes to 119 cells in a core of 3363 um2 and draws 0.064 mW at 10 MHz on the typical Liberty with every digit input switching once a cycle. The full table, with Min, Typ and Max over the corners, and the datasheet's plots are in [doc/datasheet.rst](doc/datasheet.rst).

The project's own rows, at every corner:

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| early phase lead on falling edges | at least 0.5 ns | 0.64 to 1.00 ns | ff_hot |
| early phase rising after the other main phase falls | at least 0.3 ns | 0.47 to 0.74 ns | ff_hot |
| non-overlap gaps | 1 to 4 ns | 1.34 to 2.15 ns | ff_hot |
| output short closing after the next comparators fire | at least 7 ns | 7.27 to 11.12 ns | ff_hot |
| in-range code after an over-range sample, against its steady code | at most 1 LSB | 0 LSB | every corner |
| codes at +1.1 and -1.1 of full scale | 255 and 0 | 255 and 0, D[14] toggling | every corner |
| stage-2 levels with the real stage 1 | within 50 mV | -3.3 to +8.8 mV | ff_hot |
| flash levels with the real stage 6 | within 50 mV | -10.2 to +10.2 mV | ss_cold |
| stage-1 sampling time constant at 0.9 V | at most 0.5 ns | 0.08 to 0.499 ns | ss_cold |
| level shift for 0.5 fF on one latch node (printed only) | none | 6.2 to 7.2 mV | |

Every configuration ends SIGNOFF PASS: strapipe8 (33 of 33 rows and the three planted faults), comparator_quarter (upper level of the cell alone -0.31 to +0.31 mV), ota_main (gain 67.8 to 72.4 dB) and stage_core (residue error 1.87 mV at ss_cold from Magic's own netlist, the bench that the converter's configuration runs at every corner on the merged one). The last CI run took 35 min 55 s on 8 cores and 200 CPU-minutes, above both the 30 minutes and the 120 CPU-minutes that the project aims at, on a machine that ran the unchanged converter decks slower than in earlier runs (design notes, time of the test run, and signoff/pending).

The comparator figures rest on the kit's threshold mismatch alone, because its Monte Carlo models leave out current-factor and oxide mismatch.

## Layout

The stage-1 core is drawn with Magic Tcl from the kit's device generators and wired by hand. Stages 1 and 2 instantiate the same core, and every comparator_quarter of stages 3 to 6 is the drawn cell too. Each drawn cell is checked by `signoff run` on its own configuration of kind analog (zero errors in the kit's KLayout deck and in Magic's full rules, and a netgen match). These configurations simulate Magic's capacitance-only extraction as it is. The converter's benches simulate the same extraction with the parallel fingers of each device merged into one instance that carries their count as its multiplier and mismatch area (`make reduced`, tools/reduce_extracted.py). Every wiring capacitor is kept, and the merged netlist runs about three times faster (design notes, cost of the extracted cells).

| Cell | Size | Contents | Own configuration and row |
|---|---|---|---|
| comparator_quarter | 30.2 x 35.9 um | triode legs of identical 1.5/0.9 um native unit fingers, signal and reference units interleaved about a common centroid with dummy columns, mirror-symmetric latch and buffers | signoff/comparator_quarter.toml, upper level of the cell alone within 10 mV |
| mdac_main | 82.1 x 56.6 um | Cs and Cf of each side as four 5 x 5 um MIM units in one common-centroid array inside a ring of dummy units, switches beside their plates | drawn inside stage_core |
| ota_main | 82.0 x 94.0 um | ABBA input pair of 10 um fingers, mirrored second stage, Miller capacitors and nulling resistors, sources and loads as matched unit fingers | signoff/ota_main.toml, DC gain at least 60 dB |
| stage_core | 208.0 x 102.6 um | mdac_main, ota_main and both comparators, wired with equal input and summing-node wires | signoff/stage_core.toml, residue error at most 2 mV |

![stage_core](doc/plots/stage_core.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | OTAs and bias, 1.71 to 1.89 V |
| VDDD | supply | clock generator, comparators, switch drivers, stage logic, correction logic |
| VSS | ground | one ground for both supplies, tied to the substrate |
| INP, INN | input | analog input, 0.9 V common mode, 1 Vpp differential full scale |
| REFP, REFN | input | 1.15 V and 0.65 V |
| VCM | input | 0.9 V, output common mode of every OTA; the common mode of a stage output moves with its residue by up to about 20 mV at the end of the amplify phase |
| IBIAS | input | 20 uA flowing into the pin |
| CLK | input | 10 MHz sample clock, stage 1 samples on its falling edge |
| RST_N | input | correction logic reset, active low |
| D[14:0] | output | raw digits, stage k gives D[2k-2] (lower comparator) and D[2k-1] (upper comparator), the flash gives D[14:12] as a thermometer code |
| DOUT[7:0] | output | corrected code, straight binary, 0 at -Vref, 4.5 clock cycles after the sample |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, leaf cells, the stage-1 core stage_core and the wiring levels stage_main, stage_small, flash and strapipe8 |
| layout | one Magic Tcl script a drawn cell, built from the kit's device generators |
| rtl | correction logic and its co-simulation wrapper |
| model | real-number SystemVerilog model of the converter, its runner and the testbenches of the correction logic |
| flow | OpenROAD flow script, configuration and constraints of the correction logic |
| benches | ngspice decks that signoff runs |
| tools | FFT metrics of the converter record, the merge of extracted netlists, the model bench and the datasheet generator |
| tests | tests of the metrics and of the correction logic, with their cases, and the planted faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet and its plots, design review and design notes |

## Use

The project needs the machine's EDA tools (ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT) and `signoff`, the sign-off command. Only the last line SIGNOFF PASS of `signoff run` is signed off. On a fresh machine two commands set up and run everything:

```
bash .ci/run        # installs what the tests use, then make test
make sim CORNER=tt TEMP=27 VDD=1.8
```

| Target | What it does |
|---|---|
| make test | builds the co-simulation library from source, runs the Python and logic tests, draws and extracts the cells and writes their merged netlists, then `signoff run` on every configuration in signoff/ |
| make sim CORNER=ss TEMP=-40 VDD=1.71 | runs the whole converter on transistors at that corner and prints its SNDR and codes |
| make cosim | builds the correction logic for ngspice's d_cosim with Verilator |
| make test-python | tests of the FFT metrics |
| make test-logic | the correction logic in ngspice through d_cosim against known digit sequences |
| make layout | runs every script in layout/ in batch Magic and writes build/layout/CELL.mag |
| make drc, make lvs | `signoff run` with `--only drc` or `--only lvs` on every configuration of kind analog |
| make reduced | extracts the drawn cells with Magic and writes the merged netlists that the converter's benches simulate |
| make pex | makes the merged netlists and runs the whole converter with them at tt, printing its SNDR |
| make model CORNER=tt TEMP=27 VDD=1.8 | runs the model bench at that corner: the block benches that give the model its parameters, the whole converter on the adc_sine record, and the model beside it |
| make correct | runs the self-checking correction bench around the model and the reset test of the correction logic in Icarus |
| bash flow/correction_flow.sh | takes the correction logic through the kit's OpenROAD flow on sky130hd (slow and fast Liberty, 5 % derate) and prints its slack, route violations, power, cell count and core area |
| make datasheet | writes the datasheet's performance table and plots (doc/datasheet_table.rst, doc/plots) from the sign-off run in build/signoff |

