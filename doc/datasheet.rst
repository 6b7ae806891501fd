STRAPIPE8 datasheet
===================

Design
------

STRAPIPE8 is an 8-bit, 10 MS/s pipeline ADC hard IP for SKY130 at 1.8 V. It converts a 1 Vpp differential input against a 0.5 V differential reference with six 1.5-bit stages and a 2-bit flash, and has no front-end sample-and-hold. Each stage resolves a digit of 0, 1 or 2, and its flip-around MDAC passes twice its input less the reference step of that digit (-Vref, 0 or +Vref) to the next stage. The correction logic adds the overlapping digits into the 8-bit output code DOUT, straight binary, with code 0 at -Vref.

Stages 1 and 2 are instances of the drawn stage-1 core, with Cs = Cf = 200 fF a side on cap_mim_m3_1. Stages 3 to 6 use the same network with 100 fF units and a scaled amplifier. Each residue amplifier is a fully differential two-stage Miller OTA with switched-capacitor common-mode feedback, and its outputs are shorted while its stage samples, so every amplify phase starts from zero (Cho and Gray, A 10-bit, 20-MS/s, 35-mW Pipeline A/D Converter, section II.A). The comparators are dynamic latches without a preamplifier or sampling capacitor. Their decision levels of plus and minus Vref/4 are set by the width ratio of their native triode input devices (same paper, section II.C), and the redundancy of the 1.5-bit stages absorbs their error. The flash uses the same latch with ratios of 1/2 and 0.

Odd stages sample on p1 and amplify on p2, even stages the reverse, so each stage samples the residue of the one before while that one amplifies. The flash reads the residue of stage 6 and is timed as a seventh, odd stage. A bias generator mirrors IBIAS into the amplifiers and makes their input common mode VCMI (about 0.5 V), and a clock generator makes the non-overlapping phases p1 and p2 and their early phases p1e and p2e from CLK.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - amplifiers and bias
   * - VDDD
     - supply
     - clock generator, comparators, switch drivers, stage logic and correction logic
   * - VSS
     - ground
     - one ground for both supplies, tied to the substrate
   * - INP, INN
     - input
     - analog input
   * - REFP, REFN
     - input
     - positive and negative reference
   * - VCM
     - input
     - output common mode of every amplifier. The common mode of a stage output moves with its residue by up to about 20 mV at the end of the amplify phase.
   * - IBIAS
     - input
     - master bias current, flowing into the pin
   * - CLK
     - input
     - sample clock, stage 1 samples on its falling edge
   * - RST_N
     - input
     - correction logic reset, active low
   * - D[14:0]
     - output
     - raw digits. Stage k gives D[2k-2] from its lower comparator and D[2k-1] from its upper comparator, and the flash gives D[14:12] as a thermometer code.
   * - DOUT[7:0]
     - output
     - corrected code, straight binary

Timing
------

Times are counted from t0, the falling CLK edge at which stage 1 samples.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time
   * - stage-1 summing nodes open (p1e falls)
     - 0.37 to 0.66 ns after t0, measured in adc_sine at the four corners
   * - effective sampling instant of a moving input
     - 1.28 to 2.63 ns before p1e falls (model bench, input_lag_ns at the four corners), because the sampled charge reaches VCMI through the summing-node switches
   * - stage-1 input switches open and the comparators fire (p1 falls)
     - after p1e, by the early lead of the performance table
   * - residue amplification starts (p2 rises)
     - after p1 falls, by the non-overlap gap
   * - stage-1 digit valid
     - 6.0 to 7.5 ns after the comparators fire, for 5 mV of overdrive, on the first decision after reset. A comparator that fires every cycle, as in the converter, decides later.
   * - stage-1 residue within 2 mV
     - 40 ns after p2 rises
   * - CLK rises, stage 2 samples (p2 falls) and the stage-1 digit is taken
     - 50 ns
   * - stage-1 comparators reset (p1 rises)
     - 1.3 ns or more after CLK rises
   * - DOUT of the sample registered
     - rising CLK edge at 450 ns, a latency of 4.5 clock cycles

A stage's comparators fire just after it samples. Every digit is held from their decision until they reset, which is just after the CLK edge at which the correction logic takes it.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 24 24

   * - Stage
     - Digits
     - Samples at
     - Taken by the logic
     - Edge
   * - 1
     - D[1:0]
     - t0
     - t0 + 50 ns
     - rising
   * - 2
     - D[3:2]
     - t0 + 50 ns
     - t0 + 100 ns
     - falling
   * - 3
     - D[5:4]
     - t0 + 100 ns
     - t0 + 150 ns
     - rising
   * - 4
     - D[7:6]
     - t0 + 150 ns
     - t0 + 200 ns
     - falling
   * - 5
     - D[9:8]
     - t0 + 200 ns
     - t0 + 250 ns
     - rising
   * - 6
     - D[11:10]
     - t0 + 250 ns
     - t0 + 300 ns
     - falling
   * - flash
     - D[14:12]
     - t0 + 300 ns
     - t0 + 350 ns
     - rising

RST_N clears every register of the correction logic asynchronously, and DOUT reads 0 while it is asserted. It does not reach the analog stages. Both CLK edges clock registers, so RST_N must not be released close to either edge. The first four codes after release still hold digits of the reset state, and DOUT carries the code of a whole sample from the fifth rising CLK edge after RST_N rises. Codes are valid once the common-mode loops of the amplifiers have settled, which the start-up row of the performance table checks 2 us after a 1 us supply ramp.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Condition
     - Value
     - Source in the testbenches
   * - VDDA, VDDD
     - 1.8 V (1.71 to 1.89 V)
     - each through 0.5 ohm
   * - temperature
     - -40 to 85 C
     -
   * - REFP, REFN
     - 1.15 V and 0.65 V, so Vref = 0.5 V differential
     - each through 25 ohm
   * - VCM
     - 0.9 V
     - through 50 ohm
   * - INP, INN
     - 0.9 V common mode, 1 Vpp differential full scale
     - sine through 50 ohm each side (100 ohm differential)
   * - CLK
     - 10 MHz, 50 % duty, 0 to VDDD
     - pulse with 0.5 ns edges through 50 ohm
   * - IBIAS
     - 20 uA flowing into the pin
     - current source with 10 Mohm beside it

The references, the input, IBIAS and CLK must rise with the supplies at power-up, so that no pin is driven above an unpowered well. Offsets are untrimmed.

Performance
-----------

The table is generated from a run of `signoff run signoff/strapipe8.toml` at the four corners below (`make datasheet`). Min and Max are taken over the corners, Typ is the figure at tt, and a row that holds at tt alone gives Typ only. The worst corner is the one whose figure lies nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 C
     - low

Rows with mismatch samples use fixed seeds. For a row of mean and 3 sigma, Min is the lowest mean less 3 sigma and Max the highest mean plus 3 sigma over the corners, and Typ is the mean at tt. For the supply spur every sample must hold, so each corner gives the worse of its two samples.

The Source column names the netlist behind each figure. "Extracted core" means that the drawn cells (stage_core in stages 1 and 2, ota_main in the amplifier bench and every comparator_quarter) are simulated from their extraction, with parallel fingers merged and every wiring capacitor kept, and that the bias, clock generator, switch drivers, stages 3 to 6 apart from their comparators and the flash are schematics. "Schematic" figures come from benches without a drawn cell, "model" from the real-number model, "RTL" from the logic bench and "routed logic" from the place-and-route flow. Transistor figures carry no device noise, because ngspice's devices are silent in transient. A row printed as not measured had no figure in the run.

.. include:: datasheet_table.rst

Plots
-----

Every plot is drawn by tools/datasheet.py from the same sign-off run as the table.

.. figure:: plots/spectrum.png

   Output spectrum of the 64-sample record of adc_sine at tt, with the stage-1 core extracted. The codes are decoded from DOUT at the record's own sampling times, and the record is coherent, so no window is applied.

.. figure:: plots/ota_loop_gain.png

   Loop gain of the stage-1 amplifier at a feedback factor of 0.5 from ota_main_loop at tt, with ota_main extracted. It is T = 0.5 A(s), where A is the differential open-loop gain with each output loaded by the next stage sampling and by the feedback share Cf (1 - beta) of 100 fF behind a feedback switch. The phase margin is read where T crosses 0 dB, at 87 to 122 MHz over the corners. In its own stage the amplifier's input capacitance is part of the feedback divider, so the stage network's feedback factor at crossover is only 0.20 to 0.25 (beta_crossover), and that loop crosses lower.

.. figure:: plots/residue_settling.png

   Stage-1 residue of residue_settle at its worst corner, with the stage-1 core extracted. The upper panel shows the differential residue and p2 of the run with the 100 ns clock. The lower panel shows each amplify phase less its residue from the reference run with the ten times longer amplify phase, with the 2 mV limit and the reading at 40 ns.

.. figure:: plots/comparator_levels.png

   Decision level errors of the two stage-1 comparators from comparator_levels, 30 mismatch samples at each corner, with comparator_quarter extracted. The mismatch is the kit's threshold mismatch alone, because its Monte Carlo models leave out current-factor and oxide mismatch.

.. figure:: plots/stage_core.png

   The stage-1 core as drawn, written to GDS by Magic from its layout script and drawn by KLayout in the kit's layer colours. The amplifier is on the right, the capacitor array in the middle and the two comparators on the left.

.. figure:: plots/model_linearity.png

   DNL and INL of the model at tt from the code histogram of a 131,072-sample ramp from -1.02 to +1.02 of full scale, with its thermal noise on. The model's parameters come from the block benches of the model bench at tt, on the extracted core.

Model
-----

A real-number SystemVerilog model of the converter (model/) carries each stage's sampled input, its two decision levels, its residue transfer and DAC levels, the flash's three levels and the correction logic of rtl/ unchanged. Stage 1 samples a moving input at the fall of its early phase less a lag that depends on the input's level, and compresses it slightly, as the stage-1 sampling network does. Thermal noise from kT/C of the sampling capacitors and the amplify-phase output noise of the amplifiers (from .noise) can be switched on. `make model CORNER=tt TEMP=27 VDD=1.8` runs the model bench at one corner: the block benches that give the parameters, on the extracted core, then the whole converter on the adc_sine record, then the model.

The model is held to the transistors on the adc_sine record with its noise off (model agreement in the performance table). Its INL and DNL come from the code histogram of a 131,072-sample ramp and its long SNDR from a 4096-sample coherent sine of 1759 cycles at -1 dBFS, both with noise on. The transistor SNDR of the record carries up to 0.87 dB of numerical spread from the simulator's tolerances, and the record's SNDR moves by up to about 1.5 dB for 0.1 LSB of level at the slow corners, so the agreement figure is read against those.

Correction logic
----------------

The correction logic (module correction) is written in SystemVerilog. It takes each digit pair inside its hold window, delays the digits of one sample until the flash digits of the same sample arrive, and adds

DOUT = d1 x 64 + d2 x 32 + d3 x 16 + d4 x 8 + d5 x 4 + d6 x 2 + d_flash,

where d_k = D[2k-2] + D[2k-1] is 0 to 2 and d_flash is the count of ones in D[14:12], 0 to 3. The sum spans exactly 0 to 255, so no code is clamped.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Register
     - Clock edge
     - Holds
   * - stage2_fall, stage4_fall, stage6_fall
     - falling
     - D[3:2], D[7:6] and D[11:10], taken inside the windows of the even stages
   * - stage1_delay
     - rising
     - D[1:0], four samples deep
   * - stage2_delay, stage3_delay
     - rising
     - stage2_fall and D[5:4], three samples deep
   * - stage4_delay, stage5_delay
     - rising
     - stage4_fall and D[9:8], two samples deep
   * - stage6_delay, flash
     - rising
     - stage6_fall and D[14:12], one sample deep
   * - dout
     - rising
     - the sum of the aligned digits

In every converter run the logic is compiled by Verilator and runs inside ngspice through d_cosim, so the converter rows of the performance table include it. `make test-logic` drives it with known digit sequences, each digit only inside its window.

The correction logic draws 0.064 mW from VDDD at 10 MHz, from the power report of the place-and-route flow (`bash flow/correction_flow.sh`, routed on sky130hd, typical Liberty at 1.80 V and 25 C, every digit input switching once a cycle). That activity is higher than a converted signal gives, so the figure is an upper estimate. This figure is stated apart, because the converter's power row is the average of the VDDA and VDDD currents of the transistors over the SNDR record, and the logic runs there as a digital model without current.
