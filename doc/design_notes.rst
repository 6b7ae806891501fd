Design notes
============

Each note records a design failure met while building STRAPIPE8, its cause and the fix. Figures name the command and corner that produced them. Notes written before the stage-1 core was drawn give schematic figures, and later notes say which figures come from the extracted core.

Comparator latch that resets low
--------------------------------

The first comparator latch reset its outputs low and fed its cross-coupled PMOS pair through a PMOS header. In simulation the latch decided near its trip point, where the triode legs carried only about 10 mV of difference, and the decision came out with the wrong polarity and little gain. The latch was changed to reset high (PMOS reset switches on the latch nodes, an NMOS evaluation switch on each side between the cross-coupled NMOS sources and the triode legs). The legs' sources stay at VSS, so the native input devices remain in triode. The triode margin of the REFN device at 100 mV of output split is 436 mV or more at every corner run (comparator_levels with 30 samples at tt, ss_cold and ff_hot).

Comparator decision time
------------------------

The comparator decides in 5.3 to 6.8 ns for 5 mV of overdrive, against 3 ns in the plan. The latch devices are large to hold the offset sigma near 5 mV, and both latch nodes fall together to about 0.75 V before they separate. A strong PMOS pair decided faster but multiplied its threshold mismatch into the input about 40 times. The late digit switches the DAC after the amplify phase has started, so inputs near a decision level settle from a larger step. The stage-1 residue has nevertheless settled to within 0.03 mV from 20 ns to 45 ns after P2 rises at tt, so the decision time does not set the residue error (see the next note).

Residue error with memory of the last residue
---------------------------------------------

residue_settle compares the stage-1 residue 40 ns into the amplify phase with a reference run whose clock period is ten times longer. With the first cut it read 1.73 mV at tt, against 2 mV (`signoff sim signoff/strapipe8.toml residue_settle --corner tt --samples 0`). Three attempts and the diagnosis that followed them are recorded here.

1. ota_main with 1.33 times the current in every branch (gain 71.1 dB, phase margin 76 degrees, unity-gain frequency 56 MHz in ota_main_loop at tt) gave 1.98 mV at tt. The change was reverted.
2. The bench rerun by hand at tt with reltol 1e-4 gave 1.72 mV, and with reltol 1e-4 and a 0.2 ns maximum step in both runs 1.73 mV, so the figure is not numerical. Inputs applied 45 ns instead of 10 ns after the edge before their sampling phase gave 1.72 mV, so the input's own timing is not the cause either.
3. The residue of the fast run was constant to 0.03 mV from 20 to 45 ns after P2 rises, and that of the reference run from 20 to 450 ns, yet the two differed by up to 1.7 mV. The error fits -0.15 % of the present input plus 0.19 % of the previous one, so it is memory. Read at the instant the summing nodes open, the differential output of the first amplifier stage was 0.12 to 0.16 V with the sign of the previous residue in the fast run, against 0.3 mV in the reference run. With the outputs shorted while the stage samples, the first-stage outputs are left floating behind the Miller capacitors and decay over hundreds of nanoseconds. Their level couples into the summing-node charge through the input pair's gate-drain capacitance, so the charge changes by about 1.5 mV of residue between sampling and amplifying. A small NMOS switch now shorts the first-stage outputs together on SH in ota_main and ota_small, which resets them every cycle. residue_settle then reads 0.64 mV at tt (the bench rerun by hand with the changed ota_main). With the short in both amplifiers, the wider sampling gates and the core as drawn but simulated from its schematic (the estimated wire loads of ota_main and mdac_main are gone with the drawing), residue_settle reads 0.003, 0.49, 0.70 and 0.018 mV at tt, ss_cold, ss_hot and ff_hot (`signoff sim` of a scratch copy of the deck that names the schematic nets, `--schematic`). Where it is above a few microvolts, one input 2 mV from a decision level was decided differently in the fast and the reference run, and the late decision leaves the DAC step less time to settle. From the extracted core the figure is 0.03, 1.80 and 0.05 mV at tt, ss_cold and ff_hot (`signoff run signoff/stage_core.toml`).

Comparator simulation cost
--------------------------

The first comparator built each leg from four parallel strings of four native units, 56 devices a comparator. Sixteen comparators then held about half of the converter's devices. Each group of parallel strings was merged into one string of units four times as wide. The threshold sigma of the merged string equals that of the parallel strings, because it depends on the total gate area. The mean level error moved from -0.8 mV to -2.3 mV at tt, and the 30-sample 3 sigma range is -18.9 to +16.1 mV (`signoff sim signoff/strapipe8.toml comparator_levels --corner tt --samples 30`). The comparator now has 32 devices.

Common-mode feedback polarity
-----------------------------

A switched-capacitor CMFB that drives the first-stage NMOS loads of a two-stage Miller OTA closes a positive loop, because the path to the output holds two inversions. The CMFB node instead drives a device that steals current from a diode, and that diode sets part of the first-stage loads, which adds the third inversion.

Static common-mode error of the amplifiers
------------------------------------------

In the start-up bench the output common mode of ota_main settled 11.7 mV and that of ota_small 26.7 mV below VCM at tt (`signoff sim signoff/strapipe8.toml startup --corner tt --samples 0`). The switched-capacitor CMFB sets the output common mode to VCM plus the difference between the control voltage that the amplifier needs and the bias replica VBN, so any replica error appears at the output one to one.

Residue reference with a different digit
-----------------------------------------

residue_settle compares each fast residue with the residue of a run whose amplify phase is ten times longer. Inputs 2 mV from a decision level were sometimes decided differently in the two runs (input -0.123 V at tt), which read as a 500 mV error. The reference residue is now moved by the difference of the two digits times Vref, and the bench prints how many decisions differed.

Whole-converter simulation time
-------------------------------

A whole-converter run must cost at most 4 CPU-minutes at any corner. It does not. adc_sine at ff_hot took 10.7 CPU-minutes for its 77 clock cycles, 8.4 CPU-seconds a cycle, over 61,471 time points and 243,379 Newton iterations (`signoff sim signoff/strapipe8.toml adc_sine --corner ff_hot --samples 0`, one thread). At ss_cold it took 11.7 CPU-minutes. The converter holds 1,165 kit device instances (1,088 MOSFETs, 63 MIM capacitors and 14 poly resistors), counted from the subcircuit hierarchy.

Any XSPICE event-driven instance in the deck roughly triples the number of time points, even one adc_bridge with a constant input and nothing behind it (2,480 against 861 time points over the first 0.3 us of adc_sine at tt). The correction logic must run in the transistor run through d_cosim, so the bridges stay. KLU instead of Sparse 1.3 cut the CPU time of the converter by 16 to 32 %, and merging the comparator strings cut the device count by a quarter. KLU made the short benches slower instead (residue_settle ran for over 15 CPU-minutes with it against 80 s without), so only the converter decks use it. The overrun stands in the pending list.

Sampling instant of the SNDR record
-----------------------------------

Stage 1 samples when its local early phase falls, which opens the summing nodes. The 64-sample SNDR of an ideal 8-bit quantizer moves by up to 2.5 dB within 0.3 ns of the instant, so adc_sine and adc_ripple measure the instant in their own run, at half of VDDD on the early phase of stage 1, and print the ideal figure there (ideal_sndr_db) and the difference to the measured one (sndr_loss_db). The sine's phase is set for the tt instant at 2.0 degrees, where the ideal figure is 48.24 dB against a median of 48.90 dB over all phases and moves by 0.31 dB within 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Instant after the CLK edge
     - ideal_sndr_db
     - sndr_db
   * - tt
     - 0.48 ns
     - 48.24
     - 48.60
   * - ss_cold
     - 0.61 ns
     - 49.90
     - 48.07
   * - ss_hot
     - 0.59 ns
     - 48.91
     - 48.37
   * - ff_hot
     - 0.38 ns
     - 48.54
     - 49.40

The figures come from `signoff sim signoff/strapipe8.toml adc_sine --corner C --samples 0` with the schematic cells before the first-stage short of the amplifiers was added. The SNDR at each corner therefore carries up to 1.7 dB of quantization luck against the tt instant, which the printed loss makes visible. With the core drawn and extracted, the CI run's adc_sine measures the instant at 0.37, 0.66, 0.63 and 0.30 ns, where the ideal figure is 48.54, 49.43, 49.90 and 48.69 dB and sndr_db 48.68, 46.79, 48.94 and 48.46 dB. The tt instant moved 0.11 ns earlier with the extracted load on the early phase, and the ideal figure there is still below the median.

Convergence study of the converter runs
---------------------------------------

Any XSPICE instance makes ngspice run with a truncation tolerance of 1, about three times the time points of the same deck without it, and `set xtrtol=N` before `tran` sets it back. The adc_sine deck of `signoff sim signoff/strapipe8.toml adc_sine --corner C --samples 0` was rerun by hand at tt and ss_cold with the settings below, each on one thread, and its 64 codes were compared with those of a reference run at trtol 1 and reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt: CPU s, time points, codes off by 1 LSB, sndr_db
     - ss_cold: CPU s, time points, codes off by 1 LSB, sndr_db
   * - reference, trtol 1, reltol 1e-4
     - 1388, 152,309, none, 48.55
     - 1407, 154,222, none, 47.20
   * - trtol 1
     - 767, 68,151, 0, 48.55
     - 704, 69,867, 0, 47.20
   * - xtrtol 7
     - 314, 23,684, 2, 48.60
     - 274, 23,644, 4, 48.07
   * - xtrtol 10
     - 249, 19,497, 0, 48.55
     - 285, 19,587, 4, 48.07
   * - xtrtol 10, maximum step 5 ns
     - 229, 15,403, 0, 48.55
     - 297, 15,732, 4, 48.07
   * - xtrtol 7, maximum step 2 ns
     - 281, 20,806, 2, 48.60
     - not run
   * - xtrtol 7, bypass on
     - 269, 23,690, 12, 48.94
     - not run

No code moved by more than 1 LSB in any run. These runs were made with ngspice's default settings, not with the spice init that signoff uses (ngbehavior hsa, numdgt 10), so they compare the settings with each other and do not reproduce a sign-off figure exactly. The converter decks use xtrtol 10, the cheapest setting found whose codes stay within 1 LSB of the reference at no more than 4 of 64 samples at both corners. The numerical spread of sndr_db is then 0.9 dB at ss_cold, where four codes differ, and that of the measured sampling instant about 25 ps (0.629 ns in the reference, 0.652 ns with xtrtol 10). Device bypass moved 12 codes and was rejected.

The CPU time of these runs, measured while up to eight simulations shared the machine, varies by about 10 % between repeats of one deck. Fewer time points did not lower it below about 230 s, because larger steps need more Newton iterations each, so the 4 CPU-minute budget of a converter run (240 s) is not reliably met. The run spans 81.5 clock cycles (8 of pre-roll, 64 recorded, 4 repeated, 4.75 of pipeline latency) at about 3.3 CPU-s a cycle.

Cost of the extracted cells
---------------------------

With the stage-1 and stage-2 cores, ota_main and every comparator_quarter simulated from Magic's extraction, adc_sine at tt took 715 CPU-s against 258 CPU-s for the same deck on the schematic, with the same 19,317 time points and 90,525 Newton iterations (`signoff sim signoff/strapipe8.toml adc_sine --corner tt --samples 0`, with and without `--schematic`, run side by side on one thread each). Each iteration cost 2.8 times as much, because Magic writes every finger of a drawn device as a device of its own (a 300 um tail becomes 60 devices, each comparator leg 16 unit fingers and 4 dummies), and the load time of the devices is most of an iteration.

The benches now simulate a merged form of the same extraction, written by tools/reduce_extracted.py from Magic's netlist and named in the extracted keys of signoff/strapipe8.toml (`make reduced`). Fingers of one model and size whose terminals join the same nets become one instance with m = N, and with mult = N (mf = N for a MIM unit), the parameter by which the kit's mismatch models divide the device area, so the one threshold draw of a merged device has the spread of the mean of its fingers' independent draws; what the merge drops is the spread between the fingers of one group, which moves their summed current only in second order. Dummies whose drain, gate and source are one net are dropped. Every wiring capacitor and every resistor is kept as Magic extracted it. stage_core goes from 531 devices to 122 instances, ota_main from 291 to 32 and comparator_quarter from 82 to 32. The configurations of kind analog still simulate Magic's own netlist, so every sign-off runs ota_main_loop on both forms at tt, ss_cold and ff_hot, residue_settle on both at ss_cold, and the drawn comparator on Magic's netlist in comparator_unit. The configuration of stage_core runs its residue bench on Magic's netlist at ss_cold alone, where the residue settles last, because it cost 670 CPU-s at three corners and the converter's configuration runs the same bench on the merged netlist at all four (1.858 mV from Magic's netlist against 1.856 mV from the merged one at ss_cold in the sign-off run).

Both forms were run side by side at tt on one thread each (`signoff sim signoff/strapipe8.toml BENCH --corner tt --samples 0`, and the same with a copy of the configuration without the extracted keys), while up to eight simulations shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Magic's netlist
     - merged netlist
   * - residue_settle, CPU s
     - 303
     - 93
   * - residue_settle, residues of the twelve cycles
     - reference
     - within 0.01 mV of it
   * - residue_settle, error_mv
     - 0.028
     - 0.024
   * - adc_sine, CPU s
     - 925
     - 370
   * - adc_sine, time points and Newton iterations
     - 19,298 and 90,777
     - 19,329 and 90,684
   * - adc_sine, sndr_db and instant_ns
     - 48.68 and 0.37
     - 48.79 and 0.49
   * - startup at ss_hot, cm_error_mv
     - 25.8 (CI run)
     - 25.4

The 0.12 ns between the two measured sampling instants is not in the core: the early phase P1E leaves the clock generator, a schematic that both runs share, 0.115 ns later in the merged run (P1E, the stage-1 SE and CLK written at every time point of the first 870 ns of each deck, rerun by hand). At xtrtol 10 the falling CLK edge gets two or three time points and the five gates from CLK to P1E are integrated with steps of 30 to 60 ps, so the instant carries about 0.1 ns of numerical spread, more than the 25 ps that the convergence study met at one setting. The SNDR difference of 0.11 dB is within the spread of that study. A repeat of the merged adc_sine run with `rusage all` took 393 CPU-s, of which 294 s went to loading the devices and 12 s to solving the matrix (KLU, as the converter decks set), so the device count, not the solver, sets the cost. Over the first 870 ns of the same deck the merged netlist took 34.7 CPU-s and the schematic 30.6 CPU-s, with 9,941 and 9,888 iterations, so an iteration of the merged netlist costs 1.13 times the schematic's, where Magic's own cost 2.8 times. At that rate the schematic alone would take about 290 CPU-s for the whole record, so the 4 CPU-minute budget of a converter run is out of reach for this circuit and record at the tolerances that the convergence study set, whatever form the extraction takes. It stands in the pending list with its figure. Gear integration instead of the trapezoidal rule, tried on the same deck, took 506 CPU-s with 34,981 time points and 159,732 iterations, and was not kept.

Undecided comparator steps
--------------------------

With the merged extraction, 3 of the 120 mismatch runs of comparator_levels in the sign-off (tt sample 11, ss_hot samples 14 and 17) ended with "comparator side 1 undecided". The new mismatch draws had put one step of the bisection within microvolts of a level, and the latch, whose long devices decide in 6 to 7.5 ns at 5 mV of overdrive, had not regenerated 15 ns after EVAL. The bench now runs such a step again and reads it 43 ns after EVAL, still inside the evaluation phase, and counts only a latch that is still undecided then as a fault. All three resolved on the second read, and the 30-sample searches at tt and ss_hot give 3-sigma figures within 13.6 and 16.8 mV of plus and minus Vref/4 (`signoff sim signoff/strapipe8.toml comparator_levels --corner C --samples 30`).

Time of the test run
--------------------

`bash .ci/run` on a clean clone, with an empty HOME, measured with `/usr/bin/time -v` on 8 cores:

.. list-table::
   :header-rows: 1

   * - Netlist of the drawn cells
     - Wall time
     - CPU time
   * - Magic's extraction, first run
     - 41 min 56 s
     - 18,163 s (303 min)
   * - Magic's extraction, second run
     - 37 min 15 s
     - 16,024 s (267 min)
   * - merged extraction, stage_core's own bench on Magic's netlist (3 comparator steps undecided, so the run failed)
     - 19 min 24 s
     - 7,492 s (125 min)
   * - merged extraction everywhere but the configurations of comparator_quarter and ota_main
     - 17 min 48 s
     - 7,383 s (123 min)
   * - the same, with no repeated samples in adc_ripple and stage_core's own residue row at ss_cold alone on the merged netlist
     - 17 min 01 s
     - 6,725 s (112 min)
   * - the same, with stage_core's own residue row at ss_cold on Magic's netlist
     - 22 min 20 s
     - 8,025 s (134 min)
   * - the same, with the model bench, the correction bench, the logic's flow and the fault of the scaled amplifier added
     - 21 min 59 s
     - 7,577 s (126 min)
   * - the same, with the loop benches carrying the real next stage and an open-loop copy of the amplifier
     - 35 min 55 s
     - 11,979 s (200 min)

In the run at 112 CPU-minutes the sign-off configuration of the converter spent 6,424 CPU-s in its simulations: adc_ripple 2,441 s (8 runs), adc_sine 1,240 s, comparator_levels 1,093 s (120 runs), adc_overrange 585 s, stage_levels 445 s, residue_settle 352 s and the rest under 130 s each (run times read from each run's files). In the last run the same converter decks, unchanged, took 394 to 397 CPU-s each against 305 to 310 s, so the machine's speed moved by about 28 % between the two runs, and the CPU time of `make test` is 112 to 134 minutes for this tree. Stage_core's own row on Magic's netlist adds about 220 CPU-s and, since it runs alone before the converter's configuration, about 3.5 minutes of wall time. The wall time stays within the 30 minutes that the project aims at. The CPU time is not reliably within its 120 minutes, and stands in the pending list. The sixteen converter runs are two thirds of it. The last row adds the model bench at four corners (about 470 CPU-s each, see the model of the converter), the logic's flow (about 130 CPU-s on two threads) and the correction bench (under 1 CPU-s), and still took less CPU time than the run before it, so the machine was faster that day. The benches added with the corner items cost, each at one corner on one thread before the core was drawn: adc_overrange about 100 CPU-s, stage_levels 80 CPU-s, comparator_imbalance 4 CPU-s and sampling_tau 3 CPU-s. In the last row the converter decks did the same work as before the nulling resistor changed. adc_sine at tt took 19,376 time points and 90,565 Newton iterations, against 19,316 and 90,486 for the tree before the change, in two runs side by side that took 482 and 417 CPU-s, which is the spread between runs of equal work on this machine. Its converter runs took 400 to 460 s each (time from each run's deck to its log), against 305 to 397 s in the runs before. The two loop benches took 97 s at the four corners in the converter's configuration and 101 s for the gain row of ota_main at three corners on Magic's netlist, and run again inside the model bench and for the fault of the scaled amplifier, about 5 CPU-minutes more than before in all.

Common mode at the record start
-------------------------------

The converter decks first started only the CMFB nodes at their tt level (0.85 V). At ss_cold the operating point then put the OTA outputs near the rail, the sensing capacitors charged to the wrong voltage, and the output common mode was still 150 to 230 mV above VCM at the first recorded sample (`signoff sim signoff/strapipe8.toml adc_sine --corner ss_cold --samples 0`). The decks now also start every OTA output at VCM, which charges the sensing capacitors to their steady state. A 1.2 us run of the adc_sine deck at ss_cold with this start put the common mode of stage 3 at 4.4 to 5 mV from VCM after eight cycles, while that of stage 1 still moved between 13 and 23 mV with the signal. In the sign-off run (`signoff run signoff/strapipe8.toml`) the worst figure at the first recorded sample is 5.9 mV at tt (stage 6) and 14.7 mV at ss_cold (stage 1), both above the 5 mV that the record start needs.

The output common mode of ota_main depends on the residue swing, by about 20 mV at the end of the amplify phase for a 0.3 V residue at tt (startup bench with a DC input), and the CMFB does not remove it while the outputs are shorted.

One attempt to lower it widened the dummy switch on the CMFB node of ota_small from 1.5 to 2 um. In the start-up bench the static error of ota_small then fell from 3.8 to -2.1 mV at tt and from 6.5 to -1.8 mV at ff_hot (the start-up deck of the sign-off run, rerun by hand with the changed cell). In adc_sine at tt the error read while the outputs are shorted rose instead, from 4.5 to 5.9 mV to 5.4 to 6.6 mV on stages 3 to 6 (first 1.1 us of the sign-off deck with the changed cell, stopped there), so the change was not kept. The error during the short is not the static error that the dummy trims.

The start-up deck at tt with a DC differential input, rerun by hand, shows where it comes from. With a zero input the output common mode of ota_main is 1.6 mV above VCM at the end of the amplify phase and 8.1 mV above it at the end of the short, so the short and the CMFB switching add about 6 mV. With 0.2 V a side at the input (a 0.3 V residue) it is 20 mV above VCM at the end of the amplify phase and 22 mV at the end of the short, so the common-mode shift that the residue swing causes is not removed before the next amplify phase. ota_small behaves the same way at a third of the size (2.5 mV at zero input, 7.9 mV with its input at the stage-1 residue). A lower error needs more common-mode loop gain at DC, or an output stage whose common mode moves less with the differential swing. This is still open.

Sampling time constant of stage 1
---------------------------------

sampling_tau steps the input of stage 1 by 10 mV during its sampling phase and reads the 10 to 90 % time of the bottom plates over ln 9. With 4 um NMOS and 8 um PMOS transmission gates it read 0.12 ns at tt and 0.64 ns at ss_cold, against 0.5 ns (`signoff sim signoff/strapipe8.toml sampling_tau --corner C --samples 0 --schematic`). At ss_cold and 0.9 V both halves of each gate are weak. With the summing nodes tied to VCMI in a copy of the bench the gates alone gave 0.59 ns, and a wider summing-node switch made it worse (0.72 ns). The gates are now 6 um and 12 um, which gives 0.33 ns at ss_cold.

With the core extracted the bottom plates carry about 30 fF each of wiring against the 10 fF estimate, and the row reads 0.5001 ns at ss_cold from Magic's netlist (CI run before the shields of ota_main) and 0.499 ns from the merged netlist (CI run), met by 0.2 %. More margin needs wider sampling gates, which the row pitch of the mdac_main switch column does not leave room for, so it was left for the next layout round.

Decision levels behind the real preceding stage
-----------------------------------------------

stage_levels drives stage 2 from stage 1 and the flash from stage 6, with the real clock generator, and searches each level over the preceding residue read at the following stage's sampling instant. Stage 2 sits within 5.4 mV of plus and minus Vref/4 at every corner. The outer flash levels sit 10 mV outside plus and minus Vref/2 at every corner, where the comparator alone is within 3.5 mV, because the stage-6 residue falls by 15 to 35 mV while the flash regenerates, after P1 opens the feedback switches and before P2S shorts the outputs. The figures are far inside the 50 mV of the project's rows (`signoff sim signoff/strapipe8.toml stage_levels --corner C --samples 0 --schematic`).

Latch-node imbalance
--------------------

0.5 fF added to one latch node of comparator_quarter moves its upper level by 6.6 to 7.8 mV over the four corners, 13.9 mV for 1 fF at tt (`signoff sim signoff/strapipe8.toml comparator_imbalance --corner C --samples 0 --schematic`). To keep the layout's share of the level error near 1 mV, the two latch nodes must match within about 0.07 fF, which sets the mirror-symmetric latch and buffers of the drawn comparator.

Drawn comparator against its schematic
--------------------------------------

The drawn comparator_quarter is 30.2 by 35.9 um (1096 um2). Extraction gives latch_p 12.737 fF and latch_n 12.713 fF to everything, an imbalance of 0.024 fF, of which 5.90 fF is the coupling between the two. The leg nodes differ by 0.011 fF and the foot nodes by 0.001 fF. The first track order of the input array gave leg_p 0.95 fF more than leg_n and moved the level by -3.4 mV, so every leg jog now runs past both leg tracks and every signal track has the same length. A level moves by about 3.7 mV for 1 fF on a leg, 13 mV on a latch node and 50 mV between a latch node and EVAL, so wiring between the two sides still accounts for about 1.5 mV, most of it in the latch's cross-coupling, which cannot be drawn exactly mirror-symmetric.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - comparator_unit upper level error at tt, ss_cold, ff_hot (mV)
     - -2.19, -5.31, +0.31
     - +0.31, -0.31, +0.31
   * - comparator_levels upper and lower level error at tt without mismatch (mV)
     - -2.66, +2.66
     - +0.16, +2.97
   * - decision time for 5 mV at tt, ss_cold, ss_hot, ff_hot (ns)
     - 5.38, 5.24, 6.67, 5.81
     - 5.96, 6.07, 7.51, 6.32

The comparator_unit search resolves 0.6 mV. The decision time grows by 0.5 to 0.8 ns, mostly from the capacitance inside the devices (contacts to gates) at the latch nodes. Removing all latch wiring capacitance from the extracted netlist took ss_hot only from 7.54 to 7.07 ns. The output short still closes after the next stage's comparators have decided at every corner (7.3 ns against 6.3 ns at ff_hot, 11.1 ns against 7.5 ns at ss_hot). Figures from `signoff run signoff/comparator_quarter.toml` and `signoff sim signoff/strapipe8.toml comparator_levels --corner C --samples 0`, with and without `--schematic`.

Phase of the supply ripple
--------------------------

adc_ripple puts a 50 mVpp square ripple of 2.5 MHz with 1 ns edges on VDDA. Its delay was swept over one clock period in steps of 12.5 ns at tt on the schematic (`signoff sim` of a scratch copy of the deck with `--schematic --at ripple_delay=0,12.5n,...,87.5n`). The largest spur of bins 7, 9, 16, 25 and 32 was -57.57 dBFS at seven delays and -57.11 dBFS at 50 ns, where sndr_db also fell from 48.95 to 48.78 dB, so adc_ripple runs at a delay of 50 ns. The spur barely moves with the delay, so the largest of those bins is mostly set by the converter's own distortion rather than by the ripple.

Crossings of the operating ranges
---------------------------------

The shortest bench of each block was run once at four crossings of the specification's ranges, on the schematic, with the corners added to a scratch copy of the sign-off configuration: ff at 1.71 V and 85 C (ff_low_hot), ss at 1.89 V and -40 C (ss_high_cold), ss at 1.71 V and -40 C with resistors and capacitors low (ss_passives_low), and ff at 1.89 V and 85 C with resistors and capacitors high (ff_passives_high). Every figure met its row, so no block needed mending and no crossing was kept as a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_low_hot
     - ss_high_cold
     - ss_passives_low
     - ff_passives_high
   * - ota_main_loop gain_db, pm_deg, cm_pm_deg
     - 66.2, 75.7, 70.1
     - 72.7, 78.6, 74.9
     - 72.4, 71.3, 69.5
     - 67.8, 78.5, 71.3
   * - ota_main_loop pair_margin_mv, tail_margin_mv
     - 92, 372
     - 463, 225
     - 415, 97
     - 140, 501
   * - ota_small_loop gain_db, pm_deg, cm_pm_deg
     - 66.8, 75.9, 69.1
     - 73.1, 82.5, 77.0
     - 72.8, 71.8, 69.1
     - 68.3, 81.3, 75.9
   * - residue_settle error_mv
     - 0.01
     - 0.03
     - 0.58
     - 0.04
   * - startup cm_error_mv
     - 13.5
     - 6.0
     - 10.3
     - 16.4
   * - comparator_levels upper and lower error without mismatch (mV)
     - +1.1, +2.3
     - -1.7, +4.2
     - -0.2, +3.0
     - +0.2, +3.3
   * - sampling_tau_ns
     - 0.08
     - 0.08
     - 0.25
     - 0.08

The clock rows held as well (early lead at least 0.64 ns, early-rise gap at least 0.47 ns, non-overlap 1.34 to 2.15 ns, output short at least 7.27 ns after the next comparators fire). The smallest margins are the input pair's 92 mV at ff_low_hot, where the fast PMOS and the low supply leave the pair's drains least room, and the start-up error of 16.4 mV at ff_passives_high against 20 mV. The residue error at ss_passives_low is the one near-threshold input that the fast and the reference run decided differently. Commands: `signoff sim build/scratch/crossings.toml BENCH --corner C --samples 0` for clockgen_timing, comparator_levels, ota_small_loop and sampling_tau, which simulated the drawn comparator from its extraction, and the same with `--schematic` and scratch copies of the decks that name the schematic nets for ota_main_loop, residue_settle and startup, before the core was drawn.

The pm_deg figures of this table are the margins of each amplifier in its own stage loop, which the loop benches judged at that time. The margins at a feedback factor of 0.5 at two of these crossings are in the note on the phase margin at a feedback factor of 0.5.

Start-up common mode with the extracted core
--------------------------------------------

With the core extracted, the output common mode of ota_main in the start-up bench is 16.4, 19.1, 25.8 and 16.0 mV below VCM at tt, ss_cold, ss_hot and ff_hot, against 20 mV (CI run). On the schematic it was 7.3 mV at tt and 12.2 mV at ss_hot after the bias diode was redrawn in the 5 um fingers of the sources, and 3.3 to 10.3 mV before. The switched-capacitor CMFB holds the output common mode at VCM plus the difference between the CMFB level that the amplifier needs and the replica VBN, so any current imbalance in the first stage appears one to one through the transconductance of the steal device. Two attempts were made on the extracted netlist alone, by rerunning the sign-off's start-up decks by hand with the sign-off's own spice init and the length of the three steal fingers changed in the extracted core:

1. Steal fingers 2.5 um long instead of 2 um (about 20 % less steal current at VBN): +14.5, +7.9, +12.9 and +19.2 mV at tt, ss_cold, ss_hot and ff_hot, so the error changes sign and ff_hot sits at the limit.
2. Steal fingers 2.25 um long: -0.9, -6.3, -6.2 and +5.6 mV from ota_main, but the ota_small of stage 3 in the same bench then read 20.6 mV at ff_hot, against 3.5 mV before, although nothing in it changed.

The second result shows that the start-up figure of ota_small depends on the path of the start-up transient and not only on the circuit, which must be understood before the steal device of ota_main is redrawn. Neither change was taken into the cells.

The third attempt looked for what extraction adds. The start-up deck of the sign-off run at ss_hot, rerun by hand for 6 us, holds the error at -25.4 to -25.7 mV from 2 to 6 us, so the loop has settled and the error is static. Rerunning the deck with groups of the extracted wiring capacitors of stage_core deleted gave: all wiring capacitors deleted 12.5 mV (the schematic's 12.2 mV); only those between a clock net and any other net deleted 13.2 mV; only those at the CMFB node 22.4 mV; only those between clock nets and the bottom plates of the two switched CMFB capacitors 16.0 mV; those at VBN, VCMI, VCM, the OTA outputs, the summing nodes or the first-stage outputs 25.3 to 26.1 mV, no better. The phase wires PH1, PH1B, PH2 and SHB of ota_main ran in metal 2 straight under the metal-3 bottom plates of the switched capacitors, 0.6 to 1 fF of coupling a plate and phase, and each clock edge that reaches a plate while its switches open moves the charge that the capacitor carries from one phase to the next. The fix is in the layout alone: the phase wires drop to metal 1 under the capacitors, a metal-2 shield on VCM (and VBN at the left end) lies between them and the plates, and SHB climbs to the output short in metal 2 instead of the metal-3 riser that ran beside a bottom-plate wire. The clock coupling of each bottom plate fell from 2.4 to 2.9 fF to 0.4 to 0.6 fF, and the start-up error of ota_main is now 10.5, 9.0, 14.3 and 10.6 mV at tt, ss_cold, ss_hot and ff_hot, that of ota_small 2.7, 2.4, 7.8 and 5.1 mV (`signoff sim signoff/strapipe8.toml startup --corner C --samples 0`, core from its merged extraction). The row is met; the remaining 1.6 fF from the phases to the CMFB node itself, mostly PH1 and PH1B in equal parts, accounts for about 3 mV of what is left.

The start-up deck at ss_hot with the shielded core, rerun by hand to 6 us with the CMFB nodes written out, shows the sequence. The supplies are up at 1 us, the output common mode of ota_main is still 343 mV above VCM at 1.2 us and 118 mV at 1.5 us, crosses VCM near 2 us and holds at -14.4 to -14.9 mV from 3 to 6 us, so the 3 us figure is settled. While the supplies ramp, the floating CMFB node and the top plate of its switched capacitor are pushed to -0.31 and -0.35 V, where the switches' junctions clamp them. In operation the CMFB node sits at 0.83 to 0.88 V and the bottom plates swing 0.73 to 0.99 V, inside the rails.

Node ranges at tt
-----------------

Node ranges were read from 0.8 to 1.5 us of the adc_sine deck at tt, run by hand from the deck of the sign-off run with the ranges added as measurements. The stage-1 outputs span 0.58 to 1.26 V, wider than the 0.65 to 1.15 V of the settled residues, because each amplify phase starts from the shorted level and the DAC switches only after the comparators decide. The summing nodes of stage 1 stay within 0.32 to 0.64 V around VCMI, VCMI moves by 8 mV (0.490 to 0.498 V) with the charge that the summing-node switches draw, and VBP and VBN move by less than 3 mV. Neither supply droops by more than 3.3 mV through its 0.5 ohm source.

Sampling instant of a moving input
----------------------------------

The first run of the model bench sampled the model's input at the instant that adc_sine measures (the early phase of stage 1 falling at half of VDDD, 0.49 ns after the CLK edge at tt) less the bottom-plate time constant of sampling_tau. Its SNDR agreed with the transistors' within 0.005 dB, but 60 of the 64 codes differed, by up to 4 LSB. A least-squares fit of the transistor codes of that adc_sine run to the record's sine put the effective instant 1.53 ns before the early phase falls, with no offset. A run of the chain transfer deck with the record's sine in place of its stepped levels, read through the stage-1 transfer fitted from the stepped levels, gave 1.49 to 1.61 ns at ten samples (`signoff sim` of that deck at tt, by hand).

The sampled charge reaches VCMI through the summing-node switches, 1 um NMOS devices sized for low injection. With both made 4 um wide in a copy of mdac_main, the lag of the schematic fell from 1.41 to 0.42 ns (chain transfer deck at tt with `--schematic`). The lag delays the input, and at ss_cold it also depends on the input's level and compresses it (model agreement at ss_cold, below). The converter's SNDR rows are met with it, so the switches were left as drawn.

The sine's phase had been set for the early phase falling. At the effective tt instant the ideal quantizer gave 49.45 dB, above the 48.90 dB median, so the tt SNDR row was met with quantization luck. The phase is now set at the effective instant, where the ideal figure is 48.24 dB. adc_sine still prints its ideal figure at the fall of the early phase, and the model bench prints it at the effective instant (ideal_sndr_db).

Model agreement at ss_cold
--------------------------

The 64-sample SNDR is decided by a few codes. At ss_cold 0.1 LSB of level moves the model's figure by 0.8 to 1.5 dB, and the transistor figure itself carries up to 0.87 dB of numerical spread (convergence study), so the model must reproduce the transistors' sampling of the moving input code by code. Three attempts, each on the same converter run of `signoff sim signoff/strapipe8.toml model --corner ss_cold --samples 0` (transistor SNDR 47.212 dB), with the chain transfer deck rerun by hand for the second and third:

.. list-table::
   :header-rows: 1

   * - Stage-1 sampling in the model
     - Model SNDR
     - Gap
     - Codes that differ
   * - the early phase's fall less one lag, found on four 10 mV/ns ramps at 0 V (2.17 ns)
     - 49.941 dB
     - 2.729 dB
     - 23 of 64
   * - a lag that depends on level, found on six ramps at 0 V and +-0.3 V (2.17 ns less 2.41 ns/V2)
     - 44.916 dB
     - 2.296 dB
     - 9 of 64
   * - lag, its dependence on level and a compression of the input, fitted to 12 samples of the record's sine in the chain transfer deck (2.12 ns less 1.62 ns/V2, -1.04 %/V2)
     - 47.429 dB
     - 0.217 dB
     - 4 of 64

The first two show that the ramps miss how the sampling network treats the sine at ss_cold, where the input transmission gates are weakest. The model bench now takes the third form. The compression is dynamic: the chain deck's stepped levels show no input nonlinearity at ss_cold (stage-1 fit residual 0.005 to 0.02 mV).

Model of the converter
----------------------

The real-number model (model/) has one module a stage. Stage k samples v, decides d = (v > lower) + (v > upper) and passes

u = offset + gain v + cubic w^3 - dac(d), w = 2 v - (d - 1) Vref,

clamped to the swing, to the next stage. Stage 1 takes the input at the instant t0 - lag0 - lag1 v - lag2 v^2 and adds compression v^3 to it, t0 being the fall of its early phase. The flash compares the residue of stage 6 with its three levels, and rtl/correction.sv adds the digits, unchanged. Every digit reaches the logic only inside its real window. The model bench (tools/model_bench.py) runs at each corner through the corner's header and netlist, so the drawn cells are simulated from their extraction:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block bench
   * - gain, offset, cubic and DAC levels of each stage
     - benches/model/chain_transfer.sp: the converter's analog chain on 13 stepped input levels, each stage read at the next stage's sampling instant. Stage 1 is fitted alone, stage 2 with stage 1's cubic term, stages 3 to 5 pooled (one cell with one load), and stage 6, which drives only the flash, as the pooled transfer with its own offset and scale.
   * - stage-1 sampling of a moving input (lag0, lag1, lag2, compression)
     - the same deck, 12 samples of the record's sine after the stepped levels, read through the stage-1 transfer
   * - t0
     - the converter run of the model bench (fall of the stage-1 early phase, as adc_sine measures it)
   * - stage decision levels
     - benches/comparator_levels.sp without mismatch (the stage-1 pair, used for every stage)
   * - flash levels
     - benches/model/flash_levels.sp: three flashes on slow ramps, 3 mV a cycle
   * - thermal noise
     - kT/C of Cs + Cf at each stage's input, and the amplify-phase output noise of ota_main and ota_small from .noise in their loop benches (1 kHz to 1 GHz), added at the next stage's input

The residue swing is held at 0.75 V, which no input within full scale reaches, because no bench measures the amplifiers' large-signal limit. Comparator noise is left out. The noise of a clocked circuit is an estimate from small-signal analyses, since ngspice has no periodic noise analysis.

At tt (`signoff sim signoff/strapipe8.toml model --corner tt --samples 0`, before the sine's phase moved) the fits have residuals of 0.005 mV (stage 1), 0.018 mV (stage 2), 0.027 mV (stages 3 to 5) and 0.25 mV (stage 6). Stage 1 has a gain of 1.99317 and DAC levels of 0.4983 V. Stage 6 comes out 1.7 % above the pooled transfer, the only stage loaded by comparators alone. The input-referred noise is 0.144 mV at stage 1 (kT/C) and 0.445 mV at stage 2, where the output noise of ota_main (about 0.42 mV rms) adds.

A first pass of the phase sweep stepped the start phase by 1/32 of a cycle, which for a coherent 23-cycle, 64-sample record only reorders the samples and gave 32 equal figures. The sweep now spans 1/64 of a cycle in 32 steps.

The model bench at each corner, single runs of `signoff sim signoff/strapipe8.toml model --corner C --samples 0` with the sine's phase at the effective instant (ss_cold: the converter run of the attempts above with the final chain deck, rerun by hand):

.. list-table::
   :header-rows: 1

   * - Corner
     - transistor, model SNDR (dB)
     - gap (dB), codes that differ
     - lag0 (ns), lag2 (ns/V2), compression (%/V2)
     - inl_lsb, sndr_4096_db
   * - tt
     - 48.447, 48.447
     - 0.000, 2
     - 1.556, 0.09, -0.68
     - 0.336, 48.21
   * - ss_cold
     - 47.212, 47.429
     - 0.217, 4
     - 2.116, -1.62, -1.04
     - 0.340, 47.17
   * - ss_hot
     - 48.871, 47.920
     - 0.951, 9
     - 2.634, -0.43, -1.90
     - 0.463, 47.72
   * - ff_hot
     - 49.465, 49.923
     - 0.458, 3
     - 1.278, 0.04, -0.48
     - 0.395, 48.01

The INL and the 4096-sample SNDR include the model's thermal noise, and the agreement runs exclude it. The long sine misses the 48 dB of its stretch row at both slow corners, where the compression of the sampling network is largest. A model bench run costs about 470 CPU-s: 122 to 138 s for the chain transfer deck, about 10 s each for the flash and comparator levels, 2 s for each amplifier loop (about 17 and 12 s at tt since the loops carry the real next stage and an open-loop copy of the amplifier), 280 to 300 s for the converter run and 8 s for the model's 37 runs (wall times of one run each at tt, ss_hot and ff_hot, four runs sharing the machine).

Planted circuit fault with the model
------------------------------------

tests/faults/ota_small_miller.patch draws the Miller capacitors of ota_small at 50 fF. small_ota_phase_margin falls to 12.9 to 24.3 degrees over the corners (15.7 at tt) in the sign-off run, which the fault's row catches. In the model bench at tt (`signoff sim signoff/strapipe8.toml model --corner tt --samples 0` on a patched copy) the chain transfer of stages 3 to 6 comes out with a gain of 2.068, a cubic term of -0.46 /V2 and DAC levels of 0.518 V, against 1.998, 0.002 /V2 and 0.4996 V. The model's INL rises from 0.336 to 1.893 LSB, its DNL from 0.27 to 1.13 LSB and its 4096-sample SNDR falls from 48.21 to 47.65 dB. The transistor record of 64 samples gives the same 64 codes with and without the fault, so only the model's long runs show what the slip does to the converter.

Phase margin at a feedback factor of 0.5
----------------------------------------

ota_main_loop first read its phase margin from the stage's own loop, closed through Cs = Cf = 200 fF with the amplifier's 100 by 1 um input pair on the summing node. The pair's gate capacitance sits in the feedback divider, so that loop's feedback factor at crossover is 0.20 to 0.25 (beta_crossover), and the 74.6 to 76.0 degrees it gave were the margin of the real stage, not the margin at the specification's feedback factor of 0.5. The bench now takes pm_deg from T = 0.5 A(s), where A is the differential open-loop gain of a second copy of the amplifier whose outputs each carry the next stage (stage_main sampling, its summing nodes reset to VCMI and its comparators in reset) and the feedback share Cf (1 - beta) = 100 fF behind a feedback switch, with the 10 fF bottom-plate estimate. ota_small_loop does the same with stage_small and 50 fF. Measured this way, the first cut of ota_main gave 63.71, 71.47, 67.37 and 59.18 degrees at tt, ss_cold, ss_hot and ff_hot with the core extracted (`signoff sim signoff/strapipe8.toml ota_main_loop --samples 0`), which misses the row at ff_hot. The scaled amplifier gave 66.8 degrees or more.

The nulling resistor was too small. At 499 ohm (tt, 27 C) against 1/gm2 of 310 ohm at tt and 340 ohm at ff_hot (the second-stage driver's gm of 3.2 and 2.9 mS, from the operating point of the schematic in the same deck), it removed the right-half-plane zero of the Miller capacitor but left the left-half-plane zero above 1 GHz. A hand estimate from these figures, the 0.8 pF Miller capacitor, about 0.5 pF of driver gate and about 0.8 pF of load, puts the output pole near 220 MHz, little more than twice the 93 MHz crossover at ff_hot, and a resistor of about 1 kohm brings the zero down near it. The length of the 2.85 um resistor was first swept in scratch copies of the merged extraction at every corner, with the same deck:

.. list-table::
   :header-rows: 1

   * - Nulling resistor (tt, 27 C)
     - pm_deg at tt, ss_cold, ss_hot, ff_hot
     - stage_pm_deg at tt, ff_hot
   * - 2.85 um, l = 3.12 um, 499 ohm (first cut)
     - 63.7, 71.5, 67.4, 59.2
     - 75.0, 74.8
   * - 2.85 um, l = 5 um, 713 ohm
     - 68.6, 78.0, 72.8, 62.9
     - 77.7, 76.6
   * - 2.85 um, l = 7 um, 941 ohm
     - 73.4, 84.2, 78.1, 66.6
     - 80.5, 78.6
   * - 2.85 um, l = 9 um, 1168 ohm
     - 77.6, 88.8, 82.9, 70.1
     - 83.2, 80.5
   * - 1.41 um, l = 3.12 um, 996 ohm (drawn)
     - 74.5, 85.5, 79.2, 67.5
     - 81.2, 79.1

A longer resistor does not fit between the Miller capacitor and the driver, so the drawn resistor keeps its 3.12 um length at the kit's 1.41 um width. Drawn and extracted, it gives the last row of the table. At the crossings where fast devices and low passives leave the least margin, pm_deg is 67.96 degrees at ff, 1.71 V and 85 C and 70.26 degrees at ff, 1.89 V and -40 C (`signoff sim signoff/strapipe8.toml ota_main_loop --corner ff_hot --samples 0` with `--at vdd=1.71 --at vddd=1.71`, and with `--at temp=-40`). The DC gain does not move. The CMFB margin at ff_hot rises from 67.2 to 71.1 degrees, and the integrated output noise of the stage loop rises by 3 % at tt and 8 % at ss_cold, the resistor's own noise. In a scratch copy of residue_settle with the resistor changed in the merged extraction, the residue error at ss_cold moved from 1.856 to 1.866 mV, and it is still set by the first recorded cycle. The error falls from cycle to cycle, to 0.05 mV in the twelfth, in both runs. The figures of the sign-off run are in the README. In that run one code of the 64 at ff_hot moved by 1 LSB against the tree before the change (sample 36, 88 to 87), which takes the transistor SNDR at ff_hot from 49.47 to 48.69 dB, now equal to the ideal quantizer's figure at the same instant, and the model gap there from 0.46 to 1.24 dB. The model's own SNDR stays at 49.92 dB (`signoff sim signoff/strapipe8.toml model --corner ff_hot --samples 0` on the tree before the change, against the sign-off run).

Loop gain of the stage-1 amplifier at low frequency
---------------------------------------------------

In its own stage loop the amplifier has 47.8 dB of loop gain below 10 kHz at tt, against an open-loop gain of 70.7 dB. The stage network's feedback factor at 1 kHz is 0.072 at tt (beta_1khz, 0.071 to 0.087 over the corners in the sign-off run), which accounts for the 22.9 dB between the two, against 0.20 to 0.25 at crossover. At low frequency the first stage's gain multiplies the input pair's gate-drain capacitance, so the pair's capacitance takes a larger share of the divider. No row reads this region, and the datasheet's plot is the loop at a feedback factor of 0.5.

Waveforms of the chain transfer deck at ss_cold
-----------------------------------------------

The deck was rerun by hand at ss_cold with its input, the outputs of stages 1, 2 and 6, the stage-1 early phase, P1, P2, CLK and VCM written out. Every output stays between 0.53 and 1.40 V. The stage-1 output common mode starts 16 mV above VCM and is 7 mV below it at the first stepped level (cycle 6), settling at 10 mV below from cycle 10. It is still moving by 3 mV over the stepped levels, which the differential transfer does not see. The VCM pin moves between 0.896 and 0.927 V through its 50 ohm source. At the first falling edge of the sine the early phase falls 0.62 ns after CLK, P1 0.83 ns after that and P2 rises 2.26 ns later, in the intended order. The input steps from the last level to zero as the sine starts, 5 ns after the last level is sampled, and follows the sine from there.
