STRAPIPE8 stage-1 residue settling against a slow reference run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice

* one input a clock cycle, held through its sampling phase: six cycles of pre-roll,
* then alternating inputs, full-scale inputs, and inputs 2 mV either side of both levels
.param per=100n
.param lead=-0.4
.param vd6=0.24 vd7=-0.24 vd8=0.24 vd9=-0.24 vd10=0.5 vd11=-0.5 vd12=0.5 vd13=-0.5
.param vd14=0.127 vd15=0.123 vd16=-0.123 vd17=-0.127

* supplies and references through their real impedances
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5
vrefp refp_src 0 1.15
rrefp refp_src refp 25
vrefn refn_src 0 0.65
rrefn refn_src refn 25
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
ibias 0 ibias 20u
ribias ibias 0 10meg

* differential input from 50 ohm a side; each value arrives 0.1 period after the edge before its own
vind ind 0 pwl(0 0 {per*(6+lead)} 0 {per*(6+lead)+0.5n} {vd6} {per*(7+lead)} {vd6} {per*(7+lead)+0.5n} {vd7}
+ {per*(8+lead)} {vd7} {per*(8+lead)+0.5n} {vd8} {per*(9+lead)} {vd8} {per*(9+lead)+0.5n} {vd9}
+ {per*(10+lead)} {vd9} {per*(10+lead)+0.5n} {vd10} {per*(11+lead)} {vd10} {per*(11+lead)+0.5n} {vd11}
+ {per*(12+lead)} {vd11} {per*(12+lead)+0.5n} {vd12} {per*(13+lead)} {vd12} {per*(13+lead)+0.5n} {vd13}
+ {per*(14+lead)} {vd13} {per*(14+lead)+0.5n} {vd14} {per*(15+lead)} {vd14} {per*(15+lead)+0.5n} {vd15}
+ {per*(16+lead)} {vd15} {per*(16+lead)+0.5n} {vd16} {per*(17+lead)} {vd16} {per*(17+lead)+0.5n} {vd17})
einp inp_src vcm_src ind 0 0.5
rinp inp_src inp 50
einn inn_src vcm_src ind 0 -0.5
rinn inn_src inn 50

* clock: high for the first half period, stage 1 samples on the falling edge
vclk clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_src clk 50

xclk clk p1 p1e p2 p2e p1s p2s vddd 0 clockgen
xbias ibias vbp vbn vcmi vdda 0 bias
xs1 inp inn r1p r1n refp refn vcm vcmi vbp vbn p1 p1e p2 p1s dlo dhi vdda vddd 0 stage_main
xs2 r1p r1n r2p r2n refp refn vcm vcmi vbp vbn p2 p2e p1 p2s d2 d3 vdda vddd 0 stage_main
xs3 r2p r2n r3p r3n refp refn vcm vcmi vbp vbn p1 p1e p2 p1s d4 d5 vdda vddd 0 stage_small
cload3p r3p 0 200f
cload3n r3n 0 200f

* the switched-capacitor cmfb nodes have no dc path; start them at their tt level.
* stage_core is simulated from its flat extraction, where xota/cmfb is named xota_cmfb
.ic v(xs1.xcore.xota_cmfb)=0.85 v(xs2.xcore.xota_cmfb)=0.85 v(xs3.xota.cmfb)=0.85

.save v(r1p) v(r1n) v(p2) v(dhi) v(dlo) v(inp) v(inn) v(refp) v(refn) v(clk)

.control
set num_threads=1
let first = 6
let last = 17
let cycles = last - first + 1
let fast = vector(cycles)
let slow = vector(cycles)
let ideal = vector(cycles)
let digit = vector(cycles)
let fast_digit = vector(cycles)

* fast run, residue 40 ns after p2 rises
tran 1n 1.85u
let rd = v(r1p) - v(r1n)
wrdata residue_waveform.txt rd v(p2)
let k = first
while k <= last
  let edge = (k + 0.5) * 100e-9
  meas tran rise_at when v(p2)=0.9 rise=1 from=$&edge
  let at = rise_at + 40e-9
  meas tran residue find rd at=$&at
  meas tran high find v(dhi) at=$&at
  meas tran low find v(dlo) at=$&at
  let fast[k - first] = residue
  let fast_digit[k - first] = (high gt 0.9) + (low gt 0.9) - 1
  let k = k + 1
end

* reference run, ten times longer amplify phase, residue at its end
alterparam per=1u
reset
tran 10n 18.5u
let rd = v(r1p) - v(r1n)
let vin = v(inp) - v(inn)
let vref = v(refp) - v(refn)
let k = first
while k <= last
  let edge = (k + 0.5) * 1e-6
  meas tran rise_at when v(p2)=0.9 rise=1 from=$&edge
  let at = rise_at + 400e-9
  meas tran residue find rd at=$&at
  meas tran high find v(dhi) at=$&at
  meas tran low find v(dlo) at=$&at
  meas tran input find vin at=$&edge
  meas tran reference find vref at=$&edge
  let d = (high gt 0.9) + (low gt 0.9) - 1
  let slow[k - first] = residue
  let digit[k - first] = d
  let ideal[k - first] = 2 * input - d * reference
  let k = k + 1
end

* an input 2 mV from a level may be decided either way; the reference then moves by the
* difference of the digits times vref
let reference_for_fast = slow + (digit - fast_digit) * 0.5
let error = abs(fast - reference_for_fast) * 1000
let decisions_differ = mean(abs(digit - fast_digit)) * cycles
let static = abs(slow - ideal) * 1000
let error_mv = vecmax(error)
let static_error_mv = vecmax(static)
print digit fast_digit
print fast slow ideal
echo "decisions_differ = $&decisions_differ"
echo "error_mv = $&error_mv"
echo "static_error_mv = $&static_error_mv"
.endc
.end
