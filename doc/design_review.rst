Design review
=============

The plan was reviewed twice before design work, by reading the requirements and the plan and working concrete cases through it by hand. Nothing was simulated in either review. The table keeps each failing case, its severity, the fix taken into the design and the bench or run that covers it. Where that bench is not built yet the entry says so, and the item stands in the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The flash reads stage 6, which amplifies on p1, so its digits are valid only while CLK is low. Taken on a falling edge they are always the reset word, and SNDR falls to about 42.5 dB.
     - serious
     - The flash is timed as a seventh, odd stage and is taken on the rising edge at t0 + 350 ns. Every digit is taken at the CLK edge inside its own hold window.
     - The correction logic's smoke deck drives each digit only inside its window. adc_sine prints digits_toggling, which counts D[14:12] among the 15 digits.
   * - R2
     - The switched-capacitor CMFB has no DC operating point and a short run leaves a common-mode error of 0.1 to 0.2 V at the first recorded sample.
     - serious
     - The record starts only after every OTA output common mode is within 5 mV of VCM. Each deck states how its loops start.
     - adc_sine prints record_repeat_codes, the first four codes that differ from the codes 64 samples later, and still prints cm_error_mv (see G4).
   * - R3
     - Without an output reset the amplify step reaches 1.0 V differential and needs 6.2 time constants, and a settling bench that repeats one input hides it.
     - serious
     - The OTA outputs are shorted while the stage samples (Cho and Gray, A 10-bit, 20-MS/s, 35-mW Pipeline A/D Converter, section II.A). residue_settle uses alternating inputs, inputs beside the decision levels and full-scale inputs against a slow reference run.
     - residue_settle prints error_mv and static_error_mv.
   * - R4
     - Ideal quantization of the 64-sample record spans 47.9 to 51.3 dB with the sine's phase, and deterministic errors add linearly where they share a harmonic.
     - serious
     - The budget takes 1.27 mV for quantization. The sine's start phase is fixed where the ideal-quantizer SNDR is flat and no better than its median.
     - The phase search in tools/adc_metrics.py and its test. The model bench, which prints the worst SNDR over start phases, is not built yet.
   * - R5
     - On 64 samples a 1 ns shift of the sampling instant moves SNDR by up to 2.6 dB, so a model without the instant, the offset and the sampling nonlinearity agrees with the transistors by chance.
     - serious
     - The model samples at the transistors' instant and carries the chain's static errors from block benches at the same corner.
     - The model bench is not built yet.
   * - R6
     - An nfet_01v8_lvt reference device at REFN has 0.09 V of overdrive at ss_cold, saturates while the latch regenerates and moves the level by 8 to 18 mV.
     - serious
     - The triode input devices are native nfet_03v3_nvt. Every input device stays in triode while the outputs separate.
     - comparator_levels with 30 mismatch samples at every corner, and its triode margin of the REFN device.
   * - R7
     - A triode-input latch reads a 1 % load imbalance as about 34 mV of offset, and decode logic on one output is a 10 % imbalance.
     - serious
     - Mean error under 5 mV and sigma under 10 mV at every corner. Each latch output drives one identical buffer, and the decode hangs on the buffers.
     - comparator_levels loads the buffers with the real decode and the inputs with the stage-1 capacitor network. The extracted core and the run with 0.1 fF added to one output are not done yet.
   * - R8
     - With VCMI at 0.5 V and an nfet_01v8 second stage the PMOS input pair sits in triode at ff_hot, and the gain row fails.
     - serious
     - nfet_01v8_lvt second-stage drivers and an input pair of L of at least 1 um. Every OTA device keeps 50 mV of Vds - Vdsat with the summing node moved 0.1 V either way.
     - ota_main_loop and ota_small_loop print the input pair's and tail's saturation margins.
   * - R9
     - A whole-converter run with multi-finger library gates costs 6 to 11 CPU-minutes, and CI holds about 20 of them.
     - serious
     - Gates are written one device a transistor and the whole run is held to 4 CPU-minutes at any corner.
     - The CPU time of adc_sine at ff_hot in the design notes.
   * - R10
     - The start-up figure was read on a CLK edge, and references held while the supplies start forward-bias the lvt PMOS switch wells.
     - minor
     - The figure is read at the end of an amplify phase, and every pin ramps with the supplies.
     - startup.
   * - R11
     - At fs/4 the ripple's edges land at one fixed point of the clock cycle, and the spur changes by up to 50 dB with that point.
     - minor
     - adc_ripple runs at the worst ripple delay found by a recorded sweep over one clock period.
     - The sweep over eight delays at tt is recorded in the design notes, and adc_ripple runs at the worst delay of 50 ns.
   * - R12
     - Body effect at the 0.9 V quiescent level leaves the lvt NMOS of a transmission gate almost off at ss_cold.
     - minor
     - The input switches are sized for a sampling time constant under 0.5 ns at 0.9 V and ss_cold.
     - sampling_tau at every corner, a project row of at most 0.5 ns. The gates were widened to 6 and 12 um, which gives 0.33 ns at ss_cold on the schematic and 0.50 ns with the core extracted, still listed as open.
   * - R13
     - Settling at 60 degrees of phase margin needs beta times GBW of 31 to 33 MHz, and the real stage-1 load is about 0.7 pF a side.
     - minor
     - beta times GBW of at least 33 MHz into 0.75 pF.
     - ota_main_loop loads the OTA with the next stage's capacitors and comparators.
   * - R14
     - p2 falls 0.3 to 1 ns after CLK rises, and odd digits reset 1.3 ns or more after it, which bounds the logic's hold margin.
     - minor
     - The timing table was corrected, and the flow's constraints give each digit input its real window.
     - correction_flow is not built yet.
   * - R15
     - The supply power of adc_sine leaves out the correction logic, which runs in Verilator.
     - minor
     - Logic power comes from the flow's report and is stated apart.
     - The datasheet, once the flow is built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Alternating inputs of +0.24 and -0.24 V give residues of only 20 mV, so the settling bench never applies the 0.5 V step that the settling budget assumes.
     - serious
     - residue_settle adds inputs alternating between +0.5 and -0.5 V and reports the largest error over all inputs.
     - residue_settle.
   * - S2
     - A signed common-mode error passes a start-up that sticks with both outputs near 0 V, and a maximum over two OTAs hides one stuck OTA.
     - serious
     - cm_error_mv is the larger magnitude of the two OTAs' errors, and the bench fails if either measurement is missing.
     - startup.
   * - S3
     - An OTA output short that closes when the stage starts sampling collapses the residue while the next stage's comparators may still be deciding, which moves their effective levels outwards.
     - serious
     - The short closes on P1S and P2S, which rise at least 4 ns after P1 and P2 rise and fall with them.
     - clockgen_timing prints short_after_fire_ns, which the project's row output_short_after_fire holds above 7 ns, later than the extracted comparator decides at each corner. stage_levels holds the levels of stage 2 and of the flash with the real preceding stage within 50 mV.
   * - S4
     - No bench includes an extracted netlist, so the rows that require the extracted stage-1 core would be met by schematics.
     - serious
     - A stage-1 core cell with a configuration of kind analog, whose extracted netlist stands in every bench that requires it.
     - stage_core and ota_main have their layout keys and configurations of kind analog, so every bench that instantiates stage_main or ota_main simulates the extraction. Rows that the extraction misses stand in the pending list.
   * - S5
     - The ripple bench reads only bin 16, while ripple that modulates the gain puts products at bins 7 and 25, and an error repeating every two samples at bin 32.
     - serious
     - adc_ripple reports the largest spur of bins 7, 9, 16, 25 and 32.
     - adc_ripple.

Review of the first cut
-----------------------

The first whole converter was reviewed by reading its cells and benches and the sign-off run from a clean clone at all four corners on the schematic, with further runs of the sign-off decks and of the clock generator alone at three corners. SNDR recomputed from DOUT with an independent FFT agreed with sndr_db to 0.001 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ngspice forces the truncation tolerance to 1 whenever an XSPICE instance is present, which triples the time points of a converter run (64,773 against 22,387 at tt), so CI cost 183 CPU-minutes on the schematic alone.
     - serious
     - The converter decks set xtrtol back to 7 after a convergence study at tt and ss_cold against a tighter reference.
     - The convergence study in the design notes, and the CPU time of every converter run printed in its log.
   * - G2
     - The record's phase assumed sampling 1.2 ns after the CLK edge, but stage 1 samples 0.37 to 0.63 ns after it, where the ideal 64-sample SNDR differs by up to 2.7 dB.
     - serious
     - adc_sine and adc_ripple measure the stage-1 sampling instant in their own run and print ideal_sndr_db there and sndr_loss_db beside sndr_db. The phase puts the ideal figure at the tt instant below the median.
     - adc_sine and adc_ripple at every corner.
   * - G3
     - residue_settling is 1.64 to 1.72 mV against 2 mV on the schematic, with extraction still to add load.
     - serious
     - The error was memory of the last residue, not settling: the first-stage outputs of the amplifier floated while the outputs were shorted and coupled their level into the summing nodes. A switch now shorts them while the stage samples. The attempts are recorded in the design notes.
     - residue_settle at every corner: 0.003 to 0.70 mV on the schematic, 0.02 to 1.80 mV with the core extracted (worst at ss_cold, where one input near a level is decided late).
   * - G4
     - The record-start criterion, every OTA common mode within 5 mV, read a common mode that moves with the residue by up to 20 mV rather than the convergence of the loops.
     - minor
     - Convergence is judged by the record repeating: the first four codes must equal the codes 64 samples later.
     - adc_sine prints record_repeat_codes and still prints cm_error_mv.
   * - G5
     - D[14] toggles only for inputs above about 0.992 of full scale, so a -1 dBFS sine cannot show it.
     - minor
     - A short over-range bench shows D[14], the codes 255 and 0 and the recovery after an over-range sample.
     - adc_overrange at every corner, with the project's rows overrange_recovery, overrange_high_code and overrange_low_code.
   * - G6
     - DLO was taken from LO_ABOVE_N while SELM and SEL0 came from LO_BELOW_N, so a late lower comparator could give a digit and a DAC level that disagree, a 64-LSB error in stage 1.
     - minor
     - digit_decode takes the digit and the DAC selection from LO_BELOW_N alone. The unused latch output keeps its buffer as a load only.
     - Reading of digit_decode. No bench forces a late lower comparator.
   * - G7
     - The early phases were checked against their main phase only on falling edges, and no row held the gap between an early phase rising and the other main phase falling.
     - minor
     - A project row holds each early phase rising at least 0.3 ns after the other main phase falls.
     - clockgen_timing at every corner, row clock_early_rise_gap.
