comparator_quarter, upper decision level moved by a capacitive imbalance of the latch

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator_quarter.spice

* supplies
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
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

xdut inp inn refp refn eval above below vddd vss comparator_quarter

* imbalance on one latch node, reached by its net name so that the extracted cell takes it too
cimbalance xdut.latch_p vss 0.5f

.control
set num_threads=1
option noinit
save v(vddd) v(above) v(below)

* the search state is kept in a base plot, because every transient opens a plot of its own
setplot new
set base = $curplot
let faults = 0
let level = vector(2)

* level search
* one evaluation a transient, bisecting a 160 mV window around +Vref/4 in 14 steps (0.01 mV),
* first without the imbalance and then with it. the outputs are read 30 ns after EVAL rises,
* because a latch this close to its level regenerates for longer than the usual 15 ns.
let pass = 0
while pass < 2
  if pass = 0
    alter cimbalance = 0
  else
    alter cimbalance = 0.5e-15
  end
  let low = 0.045
  let high = 0.205
  repeat 14
    let middle = (low + high) / 2
    let plus = 0.9 + middle / 2
    let minus = 0.9 - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 50p 32n
    set run = $curplot
    let last = length(time) - 1
    let gap = v(below)[last] - v(above)[last]
    let state = 0
    if gap > 0.6 * v(vddd)[last]
      let state = 1
    end
    if gap < -0.6 * v(vddd)[last]
      let state = -1
    end
    set state = $&state
    setplot $base
    destroy $run
    if $state = 0
      echo "error: comparator undecided at $&middle V"
      let faults = faults + 1
    end
    if $state > 0
      let high = middle
    else
      let low = middle
    end
  end
  let level[pass] = (low + high) / 2
  if abs(level[pass] - 0.125) > 0.079
    echo "error: level outside the search window"
    let faults = faults + 1
  end
  let pass = pass + 1
end

if faults > 0
  echo "error: $&faults faults, figure withheld"
else
  let shift = (level[1] - level[0]) * 1e3
  let latch_level_shift_mv = abs(shift)
  echo "latch_level_shift_mv = $&latch_level_shift_mv"
end
.endc

.end
