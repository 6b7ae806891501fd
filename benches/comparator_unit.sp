comparator_quarter alone, upper decision level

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

xupper inp inn refp refn eval above below vddd vss comparator_quarter

.control
set num_threads=1
option noinit
save v(vddd) v(above) v(below)

* the search state is kept in a base plot, because every transient opens a plot of its own
setplot new
set base = $curplot
let faults = 0

* level search
* one evaluation a transient, bisecting an 80 mV window around +Vref/4 in 7 steps (0.6 mV),
* read 15 ns after EVAL rises
let low = 0.085
let high = 0.165
repeat 7
  let middle = (low + high) / 2
  let plus = 0.9 + middle / 2
  let minus = 0.9 - middle / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 50p 17n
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
let level = (low + high) / 2
if abs(level - 0.125) > 0.039
  echo "error: level outside the search window"
  let faults = faults + 1
end

if faults > 0
  echo "error: $&faults faults, figure withheld"
else
  let upper_error = (level - 0.125) * 1e3
  echo "upper_error_mv = $&upper_error"
end
.endc

.end
