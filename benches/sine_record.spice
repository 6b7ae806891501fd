* record: 23 cycles in 64 samples at 10 MS/s after a pre-roll of 8 cycles, then the deck's
* repeats, which must repeat the first samples because the record is coherent. stage 1 samples on
* the falling CLK edges of benches/converter.spice, whose timing parameters it reads.
.param fin=3.59375meg
.param amplitude={0.5*10**(-1/20)}
.param samples=64
.param signal_bin=23

* the sine's phase (degrees) is set at the effective stage-1 sampling instant at tt. the early phase
* falls 0.49 ns after the CLK edge, and a moving input is sampled 1.55 ns before that (the model
* bench's input_lag_ns, design notes). tools/adc_metrics.py flat_phase() picks 2.0 degrees there,
* where the ideal quantizer gives 48.24 dB, below the 48.90 dB median, and moves by 0.31 dB within
* +-0.1 ns
.param tt_instant={first_edge + 0.49n - 1.55n}
.param instant_phase=1.996875
.param phase={instant_phase - 360*fin*tt_instant}
.csparam fin={fin}
.csparam phase={phase}
.csparam samples={samples}
.csparam repeats={repeats}
.csparam signal_bin={signal_bin}
.csparam level_dbfs={20*log10(amplitude/0.5)}

* input, 100 ohm differential source
vinp inp_src 0 sin(0.9 {amplitude/2} {fin} 0 0 {phase})
rinp inp_src inp 50
vinn inn_src 0 sin(0.9 {amplitude/2} {fin} 0 0 {phase + 180})
rinn inn_src inn 50

.save v(xadc.xs1.se)

.control
set num_threads=1

* any xspice instance forces trtol to 1, which triples the time points. 10 keeps the codes of a
* trtol 1, reltol 1e-4 reference within 1 lsb at tt and ss_cold (design notes, convergence study)
set xtrtol=10
let stop = first_edge + read_delay + (samples + repeats) * period + 25e-9
tran 1n $&stop
rusage totiter traniter tranpoints tranaccepts tranrejects totcputime

* stage-1 sampling instant, the early phase falling at the summing-node switch gate
let search_from = first_edge - 5e-9
let half_supply = logic_supply / 2
meas tran instant when v(xadc.xs1.se)=$&half_supply fall=1 from=$&search_from
let instant_ns = (instant - first_edge) * 1e9
echo "instant_ns = $&instant_ns"
echo "input_phase_deg = $&phase"
let sample_phase = 2 * pi * fin * instant + phase * pi / 180

* output common mode of each ota around the first recorded sample. cm_error_mv is read while the
* outputs are shorted, so it shows the cmfb state alone; cm_swing_error_mv is read at the end of the
* amplify phase and includes the common-mode shift that the residue swing causes
let cm1 = (v(xadc.r1p) + v(xadc.r1n))/2 - v(vcm)
let cm2 = (v(xadc.r2p) + v(xadc.r2n))/2 - v(vcm)
let cm3 = (v(xadc.r3p) + v(xadc.r3n))/2 - v(vcm)
let cm4 = (v(xadc.r4p) + v(xadc.r4n))/2 - v(vcm)
let cm5 = (v(xadc.r5p) + v(xadc.r5n))/2 - v(vcm)
let cm6 = (v(xadc.r6p) + v(xadc.r6n))/2 - v(vcm)
let odd_short = first_edge - 1.25e-9
let even_short = odd_short + period / 2
let odd_amplify = even_short
let even_amplify = odd_amplify + period / 2
let errors = vector(6)
let swing_errors = vector(6)
meas tran error find cm1 at=$&odd_short
let errors[0] = error
meas tran error find cm2 at=$&even_short
let errors[1] = error
meas tran error find cm3 at=$&odd_short
let errors[2] = error
meas tran error find cm4 at=$&even_short
let errors[3] = error
meas tran error find cm5 at=$&odd_short
let errors[4] = error
meas tran error find cm6 at=$&even_short
let errors[5] = error
meas tran error find cm1 at=$&odd_amplify
let swing_errors[0] = error
meas tran error find cm2 at=$&even_amplify
let swing_errors[1] = error
meas tran error find cm3 at=$&odd_amplify
let swing_errors[2] = error
meas tran error find cm4 at=$&even_amplify
let swing_errors[3] = error
meas tran error find cm5 at=$&odd_amplify
let swing_errors[4] = error
meas tran error find cm6 at=$&even_amplify
let swing_errors[5] = error
let cm_error_mv = vecmax(abs(errors)) * 1000
let cm_swing_error_mv = vecmax(abs(swing_errors)) * 1000
echo "cm_error_mv = $&cm_error_mv"
echo "cm_swing_error_mv = $&cm_swing_error_mv"

* power over the record, both supplies
let supply_power = -(i(vdda) * v(vdda_src) + i(vddd) * v(vddd_src))
let record_end = first_edge + samples * period
meas tran power avg supply_power from=$&first_edge to=$&record_end
let power_mw = power * 1000
echo "power_mw = $&power_mw"

* timing of the record for the metrics
let first_read = first_edge + read_delay
echo "first $&first_read" > adc_timing.txt
echo "period $&period" >> adc_timing.txt
echo "count $&samples" >> adc_timing.txt
echo "repeat $&repeats" >> adc_timing.txt
echo "signal_bin $&signal_bin" >> adc_timing.txt
echo "sample_phase $&sample_phase" >> adc_timing.txt
echo "level_dbfs $&level_dbfs" >> adc_timing.txt
wrdata adc_record.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
.endc
