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

Every figure below comes from a simulation of the schematic, since no block is drawn or extracted yet. The specification holds the SNDR, amplifier, settling and comparator rows on the extracted stage-1 core, so these figures do not yet close those rows. What is not built or not met is listed in signoff/pending.

Figures from `signoff run signoff/strapipe8.toml` on the schematic at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The worst corner is named.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| SNDR at tt, 64 samples of a 23-cycle sine at -1 dBFS | at least 46 dB | 48.68 dB | tt |
| SNDR at every corner | at least 43 dB | 48.68 to 49.55 dB | tt |
| power at tt, both supplies | at most 10 mW | 5.79 mW | tt |
| stage-1 OTA DC gain | at least 60 dB | 68.27 to 72.79 dB | ff_hot |
| stage-1 OTA phase margin at beta 0.5 | at least 60 deg | 74.2 to 75.5 deg | ss_cold |
| stage-1 OTA CMFB phase margin | at least 60 deg | 67.7 to 72.3 deg | ff_hot |
| scaled OTA phase margin at beta 0.5 | at least 60 deg | 76.9 to 79.6 deg | ff_hot |
| scaled OTA CMFB phase margin | at least 60 deg | 69.9 to 77.1 deg | ff_hot |
| stage-1 residue error 40 ns into the amplify phase | at most 2 mV | 1.64 to 1.72 mV | tt |
| upper comparator level less +Vref/4, mean and 3 sigma of 30 samples | within 50 mV | -21.7 to +16.3 mV | ss_cold |
| lower comparator level less -Vref/4, mean and 3 sigma of 30 samples | within 50 mV | -17.8 to +18.7 mV | ss_cold |
| supply ripple spur, 2 mismatch samples a corner | at most -50 dBFS | -63.7 to -57.4 dBFS | ff_hot |
| OTA output common mode 2 us after a 1 us supply ramp | at most 20 mV | 3.3 to 10.3 mV | ff_hot |
| model agreement, model INL, long model SNDR | | not measured, the model is not built | |
| correction logic bench, reset test, slack and route violations | | not measured, not built | |

The project's own rows hold the clock phases (`signoff sim signoff/strapipe8.toml clockgen_timing --corner C` at each corner): the early phases lead by 0.64 to 1.00 ns (at least 0.5 ns), the non-overlap gaps are 1.34 to 2.15 ns (1 to 4 ns), and each output short closes 7.3 to 11.1 ns after the next stage's comparators fire (at least 7 ns, longer than their slowest decision of 6.8 ns). The worst of each is at ff_hot.

The comparator figures rest on the kit's threshold mismatch alone, because its Monte Carlo models leave out current-factor and oxide mismatch. The flash's upper digit D[14] toggles only where an offset pushes the stage-6 residue above +Vref/2, which an ideal chain of 1.5-bit stages never does, so adc_sine counts 14 of the 15 raw digits toggling at tt, ss_cold and ff_hot and 15 at ss_hot.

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
