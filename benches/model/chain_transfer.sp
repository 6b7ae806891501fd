STRAPIPE8 residue transfer of every stage on stepped input levels, for the model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/strapipe8.spice
.include $ROOT/benches/converter_analog.spice
.csparam period={period}
.csparam logic_supply={vddd}

* analog supply
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5

* thirteen levels after six cycles of pre-roll, each set 0.9 period ahead of the falling edge that
* samples it, four or five in each digit's range of stage 1 and clear of its decision levels.
* the stages behind it see the residues, which spread over their own ranges.
.param lead=-0.4
.param vd6=-0.47 vd7=-0.39 vd8=-0.3 vd9=-0.21 vd10=-0.16 vd11=-0.09 vd12=-0.03
.param vd13=0.03 vd14=0.09 vd15=0.16 vd16=0.25 vd17=0.34 vd18=0.43
.csparam first_level=6
.csparam last_level=18

* then twelve cycles of the adc_sine record's sine, from which the stage-1 sampling of a moving input
* is found: its lag behind the early phase and its dependence on level. the sine starts from zero
* once level 18 is sampled, and its phase advances 23/64 of a cycle a sample as in the record.
.param fin=3.59375meg amplitude={0.5*10**(-1/20)}
.param sine_start={18.5*period+5n}
.csparam first_sine=19
.csparam last_sine=30
.csparam sine_start={sine_start}
.csparam sine_amplitude={amplitude}
.csparam sine_frequency={fin}
vsine ind levels sin(0 {amplitude} {fin} {sine_start} 0 0)
vind levels 0 pwl(0 0 {period*(6+lead)} 0 {period*(6+lead)+0.5n} {vd6} {period*(7+lead)} {vd6} {period*(7+lead)+0.5n} {vd7}
+ {period*(8+lead)} {vd7} {period*(8+lead)+0.5n} {vd8} {period*(9+lead)} {vd8} {period*(9+lead)+0.5n} {vd9}
+ {period*(10+lead)} {vd9} {period*(10+lead)+0.5n} {vd10} {period*(11+lead)} {vd10} {period*(11+lead)+0.5n} {vd11}
+ {period*(12+lead)} {vd11} {period*(12+lead)+0.5n} {vd12} {period*(13+lead)} {vd12} {period*(13+lead)+0.5n} {vd13}
+ {period*(14+lead)} {vd13} {period*(14+lead)+0.5n} {vd14} {period*(15+lead)} {vd14} {period*(15+lead)+0.5n} {vd15}
+ {period*(16+lead)} {vd15} {period*(16+lead)+0.5n} {vd16} {period*(17+lead)} {vd16} {period*(17+lead)+0.5n} {vd17}
+ {period*(18+lead)} {vd17} {period*(18+lead)+0.5n} {vd18}
+ {sine_start-0.5n} {vd18} {sine_start} 0)
einp inp_src vcm_src ind 0 0.5
rinp inp_src inp 50
einn inn_src vcm_src ind 0 -0.5
rinn inn_src inn 50

.save v(ind) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
.save v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
.save v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.save v(xadc.xs1.se) v(xadc.xs2.se) v(xadc.xs3.se) v(xadc.xs4.se) v(xadc.xs5.se) v(xadc.xs6.se) v(xadc.xfl.s)

.control
set num_threads=1
let stop = (last_sine + 1.1) * period
tran 1n $&stop
let half = logic_supply / 2
let s0 = v(ind)
let s1 = v(xadc.r1p) - v(xadc.r1n)
let s2 = v(xadc.r2p) - v(xadc.r2n)
let s3 = v(xadc.r3p) - v(xadc.r3n)
let s4 = v(xadc.r4p) - v(xadc.r4n)
let s5 = v(xadc.r5p) - v(xadc.r5n)
let s6 = v(xadc.r6p) - v(xadc.r6n)

* sampling phases and digits by stage number, because ngspice reads a dot as part of a variable name
let e1 = v(xadc.xs1.se)
let e2 = v(xadc.xs2.se)
let e3 = v(xadc.xs3.se)
let e4 = v(xadc.xs4.se)
let e5 = v(xadc.xs5.se)
let e6 = v(xadc.xs6.se)
let e7 = v(xadc.xfl.s)
let low1 = v(d0)
let high1 = v(d1)
let low2 = v(d2)
let high2 = v(d3)
let low3 = v(d4)
let high3 = v(d5)
let low4 = v(d6)
let high4 = v(d7)
let low5 = v(d8)
let high5 = v(d9)
let low6 = v(d10)
let high6 = v(d11)

* one line a stage and level: stage, input at its sampling instant, digit, residue at the next
* stage's sampling instant (the fall of its early phase; for the flash, of its sampling phase)
echo "stage input digit residue" > transfer.txt
let level = first_level
while level <= last_level
  let from = (level + 0.5) * period - 5e-9
  foreach stage 1 2 3 4 5 6
    let taken = -1
    let passed = -1
    meas tran taken when e$stage=$&half fall=1 from=$&from
    let previous = $stage - 1
    set previous = "$&previous"
    meas tran input find s$previous at=$&taken
    let middle = taken + 25e-9
    let next_from = taken + 45e-9
    let next = $stage + 1
    set next = "$&next"
    meas tran passed when e$next=$&half fall=1 from=$&next_from
    if taken < 0 or passed < 0
      echo "error: no sampling instant for stage $stage at level $&level"
    end
    meas tran output find s$stage at=$&passed
    meas tran low find low$stage at=$&middle
    meas tran high find high$stage at=$&middle
    let digit = (low gt half) + (high gt half)
    echo "$stage $&input $&digit $&output" >> transfer.txt
    let from = passed - 5e-9
  end
  let level = level + 1
end

* one line a sample of the sine: stage-1 sampling instant, digit and residue
echo "taken digit residue" > instants.txt
let sample = first_sine
while sample <= last_sine
  let from = (sample + 0.5) * period - 5e-9
  let taken = -1
  let passed = -1
  meas tran taken when e1=$&half fall=1 from=$&from
  let next_from = taken + 45e-9
  meas tran passed when e2=$&half fall=1 from=$&next_from
  if taken < 0 or passed < 0
    echo "error: no sampling instant for sine sample $&sample"
  end
  meas tran output find s1 at=$&passed
  let middle = taken + 25e-9
  meas tran low find low1 at=$&middle
  meas tran high find high1 at=$&middle
  let digit = (low gt half) + (high gt half)
  echo "$&taken $&digit $&output" >> instants.txt
  let sample = sample + 1
end
let sine_start_ns = sine_start * 1e9
echo "sine_start_ns = $&sine_start_ns"
echo "sine_amplitude_v = $&sine_amplitude"
echo "sine_frequency_hz = $&sine_frequency"
.endc
.end
