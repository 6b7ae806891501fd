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

Every figure below comes from a simulation of the schematic (no block is drawn or extracted yet), from the command and corner named beside it. Rows not yet met are listed in signoff/pending with their figures.

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | OTAs and bias, 1.71 to 1.89 V |
| VDDD | supply | clock generator, comparators, switch drivers, stage logic, correction logic |
| VSS | ground | one ground for both supplies, tied to the substrate |
| INP, INN | input | analog input, 0.9 V common mode, 1 Vpp differential full scale |
| REFP, REFN | input | 1.15 V and 0.65 V |
| VCM | input | 0.9 V, output common mode of every OTA |
| IBIAS | input | 20 uA flowing into the pin |
| CLK | input | 10 MHz sample clock, stage 1 samples on its falling edge |
| RST_N | input | correction logic reset, active low |
| D[14:0] | output | raw digits, stage k gives D[2k-2] (lower comparator) and D[2k-1] (upper comparator), the flash gives D[14:12] as a thermometer code |
| DOUT[7:0] | output | corrected code, straight binary, 0 at -Vref, 4.5 clock cycles after the sample |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, leaf cells and the wiring levels stage_main, stage_small, flash and strapipe8 |
| rtl | correction logic and its co-simulation wrapper |
| benches | ngspice decks that signoff runs |
| tools | FFT metrics of the converter record |
| tests | tests of the metrics and of the correction logic, with their cases |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |

## Use

The project needs the machine's EDA tools (ngspice with XSPICE and d_cosim, Verilator, the sky130A PDK under $PDK_ROOT) and `signoff`, the sign-off command. Only the last line SIGNOFF PASS of `signoff run` is signed off. On a fresh machine two commands set up and run everything:

```
bash .ci/run        # installs what the tests use, then make test
make sim CORNER=tt TEMP=27 VDD=1.8
```

| Target | What it does |
|---|---|
| make test | builds the co-simulation library from source, runs the Python and logic tests, then `signoff run` on every configuration in signoff/ |
| make sim CORNER=ss TEMP=-40 VDD=1.71 | runs the whole converter on transistors at that corner and prints its SNDR and codes |
| make cosim | builds the correction logic for ngspice's d_cosim with Verilator |
| make test-python | tests of the FFT metrics |
| make test-logic | the correction logic in ngspice through d_cosim against known digit sequences |

The targets layout, drc, lvs, pex, model and correct are not built yet and stand in signoff/pending.
