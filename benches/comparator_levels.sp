stage-1 comparator pair, decision levels, decision time and triode margin

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator_quarter.spice
.include ../cells/digit_decode.spice
.include ../cells/mdac_main.spice

* supplies
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
rvss vss 0 0.5

* references
vrefp refp_source 0 1.15
rrefp refp_source refp 25
vrefn refn_source 0 0.65
rrefn refn_source refn 25

* input, moved by the search
vinp inp_source 0 0.9
rinp inp_source inp 50
vinn inn_source 0 0.9
rinn inn_source inn 50

* evaluation clock, 10 MHz
veval eval_source 0 pulse(0 {vddd} 2n 0.5n 0.5n 49.5n 100n)
reval eval_source eval 50
vevalb evalb_source 0 pulse({vddd} 0 2n 0.5n 0.5n 49.5n 100n)
revalb evalb_source evalb 50

* upper and lower comparators
xupper inp inn refp refn eval above_upper below_upper vddd vss comparator_quarter
xlower inp inn refn refp eval above_lower below_lower vddd vss comparator_quarter

* decode load, as in the stage; the amplify phase is taken as the evaluation phase
xdecode above_upper below_lower eval evalb selp selpb selm selmb sel0 sel0b dhi dlo vddd vss digit_decode

* the stage-1 capacitor network on the same inputs, sampling while the comparators reset;
* bench sources stand in for the amplifier's outputs and the summing-node level
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
rout_p vcm outp 50
rout_n vcm outn 50
vvcmi vcmi_source 0 0.5
rvcmi vcmi_source vcmi 50
xmdac inp inn outp outn xp xn refp refn vcm vcmi evalb eval evalb eval evalb selp selpb selm selmb sel0 sel0b vdda vss mdac_main

* the extracted comparator renumbers its devices, so the threshold of the top reference unit of
* each string held at 0.65 V is read from a replica driven by copies of that unit's terminal
* voltages. the replica draws its own mismatch, which moves the margin by a few mV.
eupper_drain upper_drain 0 xupper.leg_p 0 1
eupper_source upper_source 0 xupper.reference_p_1 0 1
eupper_gate upper_gate 0 refn 0 1
xupper_replica upper_drain upper_gate upper_source vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.2175 pd=3.58 ps=1.79
elower_drain lower_drain 0 xlower.leg_n 0 1
elower_source lower_source 0 xlower.reference_n_1 0 1
elower_gate lower_gate 0 refn 0 1
xlower_replica lower_drain lower_gate lower_source vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.2175 pd=3.58 ps=1.79

.control
set num_threads=1
option noinit
save v(vddd) v(vss) v(eval) v(refn) v(above_upper) v(below_upper) v(above_lower) v(below_lower)
save v(xupper.latch_p) v(xupper.latch_n) v(xupper.leg_p) @m.xupper_replica.msky130_fd_pr__nfet_03v3_nvt[vth]
save v(xlower.latch_p) v(xlower.latch_n) v(xlower.leg_n) @m.xlower_replica.msky130_fd_pr__nfet_03v3_nvt[vth]

* each transient opens a plot of its own, so the search state lives in one base plot
* and every transient plot is read and then destroyed.
setplot new
set base = $curplot
let faults = 0

* level search
* one evaluation a transient, bisecting a 160 mV window around each nominal level in 9 steps
* (0.3 mV), read 15 ns after EVAL rises. a step that lands within microvolts of the level leaves
* the slow latch undecided at 15 ns, so it is run again and read 43 ns after EVAL, still inside
* the evaluation phase. only a latch that is still undecided then counts as a fault.
foreach side 1 -1
  let nominal = 0.125 * $side
  let low = nominal - 0.08
  let high = nominal + 0.08
  repeat 9
    let middle = (low + high) / 2
    let plus = 0.9 + middle / 2
    let minus = 0.9 - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    set state = 0
    foreach stop 17n 45n
      if $state = 0
        tran 50p $stop
        set run = $curplot
        let last = length(time) - 1
        if $side > 0
          let gap = v(below_upper)[last] - v(above_upper)[last]
        else
          let gap = v(below_lower)[last] - v(above_lower)[last]
        end
        let decided = 0
        if gap > 0.6 * v(vddd)[last]
          let decided = 1
        end
        if gap < -0.6 * v(vddd)[last]
          let decided = -1
        end
        set state = $&decided
        setplot $base
        destroy $run
      end
    end
    if $state = 0
      echo "error: comparator side $side undecided at $&middle V"
      let faults = faults + 1
    end
    if $state > 0
      let high = middle
    else
      let low = middle
    end
  end
  let found = (low + high) / 2
  if abs(found - nominal) > 0.079
    echo "error: level of side $side outside the search window"
    let faults = faults + 1
  end
  if $side > 0
    let level_upper = found
  else
    let level_lower = found
  end
end

* decision time and triode margin at 5 mV overdrive
* the margin is gate less threshold less drain of the top unit of the string held at 0.65 V,
* taken when the latch nodes are 100 mV apart.
let decide = 0
let margin = 10
foreach side 1 -1
  foreach sense 1 -1
    if $side > 0
      let middle = level_upper + 0.005 * $sense
    else
      let middle = level_lower + 0.005 * $sense
    end
    let plus = 0.9 + middle / 2
    let minus = 0.9 - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 20p 17n
    set run = $curplot
    let half = v(vddd)[0] / 2
    let start = -1
    let finish = -1
    let steady = -1
    let instant = -1
    meas tran start when v(eval)=$&half rise=1
    if $side > 0
      if $sense > 0
        meas tran finish when v(above_upper)=$&half fall=last
        meas tran steady min v(below_upper) from=$&start to=17n
      else
        meas tran finish when v(below_upper)=$&half fall=last
        meas tran steady min v(above_upper) from=$&start to=17n
      end
      let split = abs(v(xupper.latch_p) - v(xupper.latch_n))
      let room = v(refn) - @m.xupper_replica.msky130_fd_pr__nfet_03v3_nvt[vth] - v(xupper.leg_p)
    else
      if $sense > 0
        meas tran finish when v(above_lower)=$&half fall=last
        meas tran steady min v(below_lower) from=$&start to=17n
      else
        meas tran finish when v(below_lower)=$&half fall=last
        meas tran steady min v(above_lower) from=$&start to=17n
      end
      let split = abs(v(xlower.latch_p) - v(xlower.latch_n))
      let room = v(refn) - @m.xlower_replica.msky130_fd_pr__nfet_03v3_nvt[vth] - v(xlower.leg_n)
    end
    meas tran instant when split=0.1 rise=1
    let headroom = -1
    if instant > 0
      meas tran headroom find room at=$&instant
    end
    let valid = start gt 0 and finish gt start and instant gt 0
    let clean = steady gt half
    set valid = $&valid
    set clean = $&clean
    set delay = "$&finish - $&start"
    set headroom = $&headroom
    setplot $base
    destroy $run
    if $valid = 0
      echo "error: no decision for side $side, sense $sense"
      let faults = faults + 1
    end
    if $clean = 0
      echo "error: both outputs fell for side $side, sense $sense"
      let faults = faults + 1
    end
    let delay = $delay
    if delay > decide
      let decide = delay
    end
    if $headroom < margin
      let margin = $headroom
    end
  end
end

* figures
if faults > 0
  echo "error: $&faults faults, figures withheld"
else
  let upper_error = (level_upper - 0.125) * 1e3
  let lower_error = (level_lower + 0.125) * 1e3
  let decide_ns = decide * 1e9
  let margin_mv = margin * 1e3
  echo "upper_error_mv = $&upper_error"
  echo "lower_error_mv = $&lower_error"
  echo "decide_ns = $&decide_ns"
  echo "triode_margin_mv = $&margin_mv"
end
.endc

.end
