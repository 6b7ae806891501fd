STRAPIPE8 decision levels of stage 2 and the flash behind their real preceding stages
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice
.include $ROOT/cells/flash.spice

* search plan
* each level gets its own slot of tests, one test a clock cycle. within a slot the input
* of the preceding stage is bisected over 64 mV either side of its nominal point, which moves
* the residue by 128 mV either side of the level and leaves a bracket of 1 mV.
.param per=100n
.param preroll=5 tests=8
.param reach=0.064
.param gate_area=16n
.csparam per={per}
.csparam preroll={preroll}
.csparam tests={tests}

* supplies and references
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

* clock, stage 1 samples as CLK falls
vclk clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_src clk 50
xclk clk p1 p1e p2 p2e p1s p2s vddd 0 clockgen
xbias ibias vbp vbn vcmi vdda 0 bias

* stage 1 into stage 2
xs1 inp inn r1p r1n refp refn vcm vcmi vbp vbn p1 p1e p2 p1s d0 d1 vdda vddd 0 stage_main
xs2 r1p r1n r2p r2n refp refn vcm vcmi vbp vbn p2 p2e p1 p2s d2 d3 vdda vddd 0 stage_main
cload2p r2p 0 200f
cload2n r2n 0 200f

* stage 6 into the flash
xs6 r5p r5n r6p r6n refp refn vcm vcmi vbp vbn p2 p2e p1 p2s d10 d11 vdda vddd 0 stage_small
xfl r6p r6n refp refn p1 d12 d13 d14 vddd 0 flash

* local buffers of the stages left out, so the phases have the converter's edges
xload_p1a p1 load_p1a load_p1ab vddd 0 phase_buffer
xload_p1b p1 load_p1b load_p1bb vddd 0 phase_buffer
xload_p1c p1 load_p1c load_p1cb vddd 0 phase_buffer
xload_p2a p2 load_p2a load_p2ab vddd 0 phase_buffer
xload_p2b p2 load_p2b load_p2bb vddd 0 phase_buffer
xload_p2c p2 load_p2c load_p2cb vddd 0 phase_buffer
xload_p1ea p1e load_p1ea load_p1eab vddd 0 phase_buffer
xload_p1eb p1e load_p1eb load_p1ebb vddd 0 phase_buffer
xload_p2ea p2e load_p2ea load_p2eab vddd 0 phase_buffer
xload_p1sa p1s load_p1sa load_p1sab vddd 0 phase_buffer
xload_p1sb p1s load_p1sb load_p1sbb vddd 0 phase_buffer
xload_p2sa p2s load_p2sa load_p2sab vddd 0 phase_buffer
cwp1 p1 0 40f
cwp2 p2 0 40f
cwp1e p1e 0 30f
cwp2e p2e 0 30f
cwp1s p1s 0 30f
cwp2s p2s 0 30f

* search state
* an offset moves once a cycle, while its gate is high: down when the level's digit says
* above, up when it says below, by half the previous move. every braced sum in these
* expressions is wrapped in parentheses, because ngspice pastes it into a B source as bare text.
vgate_first gate_first 0 pulse(0 1 20n 1n 1n 15n {per})
vgate_sixth gate_sixth 0 pulse(0 1 67n 1n 1n 15n {per})
coffset_upper offset_upper 0 1n
roffset_upper offset_upper 0 1e12
boffset_upper 0 offset_upper i = {1n/gate_area} * v(gate_first) * (time > {(preroll+1)*per}) * (time < {(preroll+tests)*per})
+ * {reach} * pow(0.5, floor(time/{per}) - ({preroll})) * (1 - 2*u(v(d3) - ({vddd/2})))
coffset_lower offset_lower 0 1n
roffset_lower offset_lower 0 1e12
boffset_lower 0 offset_lower i = {1n/gate_area} * v(gate_first) * (time > {(preroll+tests+1)*per}) * (time < {(preroll+2*tests)*per})
+ * {reach} * pow(0.5, floor(time/{per}) - ({preroll+tests})) * (1 - 2*u(v(d2) - ({vddd/2})))
coffset_high offset_high 0 1n
roffset_high offset_high 0 1e12
boffset_high 0 offset_high i = {1n/gate_area} * v(gate_sixth) * (time > {preroll*per}) * (time < {(preroll+tests-1)*per})
+ * {reach} * pow(0.5, floor(time/{per}) - ({preroll-1})) * (1 - 2*u(v(d14) - ({vddd/2})))
coffset_mid offset_mid 0 1n
roffset_mid offset_mid 0 1e12
boffset_mid 0 offset_mid i = {1n/gate_area} * v(gate_sixth) * (time > {(preroll+tests)*per}) * (time < {(preroll+2*tests-1)*per})
+ * {reach} * pow(0.5, floor(time/{per}) - ({preroll+tests-1})) * (1 - 2*u(v(d13) - ({vddd/2})))
coffset_low offset_low 0 1n
roffset_low offset_low 0 1e12
boffset_low 0 offset_low i = {1n/gate_area} * v(gate_sixth) * (time > {(preroll+2*tests)*per}) * (time < {(preroll+3*tests-1)*per})
+ * {reach} * pow(0.5, floor(time/{per}) - ({preroll+2*tests-1})) * (1 - 2*u(v(d12) - ({vddd/2})))

* slot selection
* stage 1 works with a digit of +1 or -1 and stage 6 with +1, 0 or -1, so no input of a
* search comes near a level of its own stage
vselect_upper select_upper 0 pwl(0 0 {preroll*per+20n} 0 {preroll*per+30n} 1
+ {(preroll+tests)*per+20n} 1 {(preroll+tests)*per+30n} 0)
vselect_lower select_lower 0 pwl(0 0 {(preroll+tests)*per+20n} 0 {(preroll+tests)*per+30n} 1)
vselect_high select_high 0 pwl(0 0 {(preroll-1)*per+70n} 0 {(preroll-1)*per+80n} 1
+ {(preroll+tests-1)*per+70n} 1 {(preroll+tests-1)*per+80n} 0)
vselect_mid select_mid 0 pwl(0 0 {(preroll+tests-1)*per+70n} 0 {(preroll+tests-1)*per+80n} 1
+ {(preroll+2*tests-1)*per+70n} 1 {(preroll+2*tests-1)*per+80n} 0)
vselect_low select_low 0 pwl(0 0 {(preroll+2*tests-1)*per+70n} 0 {(preroll+2*tests-1)*per+80n} 1)
bdrive_first drive_first 0 v = v(select_upper) * (0.3125 + v(offset_upper)) + v(select_lower) * (-0.3125 + v(offset_lower))
bdrive_sixth drive_sixth 0 v = v(select_high) * (0.375 + v(offset_high)) + v(select_mid) * v(offset_mid)
+ + v(select_low) * (-0.375 + v(offset_low))

* differential inputs from 50 ohm a side
einp inp_src vcm_src drive_first 0 0.5
rinp inp_src inp 50
einn inn_src vcm_src drive_first 0 -0.5
rinn inn_src inn 50
e5p r5p_src vcm_src drive_sixth 0 0.5
r5p r5p_src r5p 50
e5n r5n_src vcm_src drive_sixth 0 -0.5
r5n r5n_src r5n 50

* the switched-capacitor cmfb nodes have no dc path
.ic v(xs1.xcore.xota_cmfb)=0.85 v(xs2.xcore.xota_cmfb)=0.85 v(xs6.xota.cmfb)=0.85
.ic v(r1p)=0.9 v(r1n)=0.9 v(r2p)=0.9 v(r2n)=0.9 v(r6p)=0.9 v(r6n)=0.9
.ic v(offset_upper)=0 v(offset_lower)=0 v(offset_high)=0 v(offset_mid)=0 v(offset_low)=0

.save v(vddd) v(r1p) v(r1n) v(r6p) v(r6n) v(xs2.se) v(p1e) v(d2) v(d3) v(d12) v(d13) v(d14)

.control
set num_threads=1
let stop = (preroll + 3 * tests) * per
tran 1n $&stop

meas tran supply find v(vddd) at=5n
let half = supply / 2
let first_residue = v(r1p) - v(r1n)
let sixth_residue = v(r6p) - v(r6n)

* brackets
* stage 2 samples the stage-1 residue as its own early phase falls, after CLK rises. the
* flash has no summing node, so the stage-6 residue is read as p1e falls, where an odd stage
* would sample. each digit is read 40 ns later, well inside its evaluation phase.
let nominal = vector(5)
let nominal[0] = 0.125
let nominal[1] = -0.125
let nominal[2] = 0.25
let nominal[3] = 0
let nominal[4] = -0.25
let level = vector(5)
let bracket = vector(5)
let faults = 0
let index = 0
while index < 5
  let below = -1
  let above = 1
  let j = 0
  while j < tests
    if index < 2
      let k = preroll + index * tests + j
      let from = (k + 1) * per - 20e-9
      let to = (k + 1) * per + 20e-9
      meas tran instant when v(xs2.se)=$&half fall=1 from=$&from to=$&to
      meas tran residue find first_residue at=$&instant
      let read = instant + 40e-9
      if index = 0
        meas tran digit find v(d3) at=$&read
      else
        meas tran digit find v(d2) at=$&read
      end
    else
      let k = preroll + (index - 2) * tests + j
      let from = k * per + 30e-9
      let to = k * per + 70e-9
      meas tran instant when v(p1e)=$&half fall=1 from=$&from to=$&to
      meas tran residue find sixth_residue at=$&instant
      let read = instant + 40e-9
      if index = 2
        meas tran digit find v(d14) at=$&read
      end
      if index = 3
        meas tran digit find v(d13) at=$&read
      end
      if index = 4
        meas tran digit find v(d12) at=$&read
      end
    end
    if abs(digit - half) < 0.3 * supply
      echo "error: level $&index undecided in test $&j"
      let faults = faults + 1
    end
    if digit > half
      if residue < above
        let above = residue
      end
    else
      if residue > below
        let below = residue
      end
    end
    let j = j + 1
  end
  let level[index] = (above + below) / 2
  let bracket[index] = (above - below) * 1e3
  if above > 0.99 or below < -0.99
    echo "error: level $&index outside the search window"
    let faults = faults + 1
  end
  if bracket[index] < 0 or bracket[index] > 2
    echo "error: level $&index bracket too wide or negative"
    let faults = faults + 1
  end
  let index = index + 1
end

* figures
if faults > 0
  echo "error: $&faults faults, figures withheld"
else
  let error = (level - nominal) * 1e3
  let stage2_upper_error_mv = error[0]
  let stage2_lower_error_mv = error[1]
  let flash_high_error_mv = error[2]
  let flash_mid_error_mv = error[3]
  let flash_low_error_mv = error[4]
  let bracket_mv = vecmax(bracket)
  echo "stage2_upper_error_mv = $&stage2_upper_error_mv"
  echo "stage2_lower_error_mv = $&stage2_lower_error_mv"
  echo "flash_high_error_mv = $&flash_high_error_mv"
  echo "flash_mid_error_mv = $&flash_mid_error_mv"
  echo "flash_low_error_mv = $&flash_low_error_mv"
  echo "level_bracket_mv = $&bracket_mv"
end
.endc
.end
