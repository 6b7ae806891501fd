STRAPIPE8 whole converter, over-range samples among samples at one in-range level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/strapipe8.spice
.include $ROOT/benches/converter.spice

* sixteen samples from the first recorded CLK edge: the in-range level (lv), with +1.1 (over) and
* -1.1 (under) of full scale at samples 4, 8, 12 and 13. the level sits in the middle of code 153,
* so a steady code is not at a transition
.param samples=16
.param lv={25.5/256}
.param over=0.55
.param under=-0.55
.csparam samples={samples}

* each value is applied 40 ns after the edge before its own, once the stage-1 comparators have
* decided, and holds through the next tracking phase
.param t0={first_edge + 40n - period}
vind ind 0 pwl(0 {lv} {t0+4*period} {lv} {t0+4*period+0.5n} {over}
+ {t0+5*period} {over} {t0+5*period+0.5n} {lv} {t0+8*period} {lv} {t0+8*period+0.5n} {under}
+ {t0+9*period} {under} {t0+9*period+0.5n} {lv} {t0+12*period} {lv} {t0+12*period+0.5n} {over}
+ {t0+13*period} {over} {t0+13*period+0.5n} {under} {t0+14*period} {under} {t0+14*period+0.5n} {lv})

* 100 ohm differential source about the 0.9 V input common mode
vincm incm 0 0.9
einp inp_src incm ind 0 0.5
rinp inp_src inp 50
einn inn_src incm ind 0 -0.5
rinn inn_src inn 50

* analog supply
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5

.control
set num_threads=1
set xtrtol=10
let stop = first_edge + read_delay + samples * period + 25e-9
tran 1n $&stop
rusage totcputime

* codes, read 475 ns after each edge
let half_supply = logic_supply / 2
let codes = vector(samples)
let k = 0
while k < samples
  let at = first_edge + read_delay + k * period
  let code = 0
  let weight = 1
  foreach bit v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
    meas tran level find $bit at=$&at
    let code = code + weight * (level gt half_supply)
    let weight = 2 * weight
  end
  let codes[k] = code
  let k = k + 1
end
print codes

* steady code from the samples before the first over-range one
let steady = codes[3]
let steady_spread = max(abs(codes[1] - steady), abs(codes[2] - steady))
let after_over = vector(3)
let after_over[0] = codes[5]
let after_over[1] = codes[9]
let after_over[2] = codes[14]
let overrange_recovery_lsb = vecmax(abs(after_over - steady))
let overrange_high_code = min(codes[4], codes[12])
let overrange_low_code = max(codes[8], codes[13])

* d14 over the record
let window_from = first_edge
let window_to = first_edge + samples * period
meas tran d14_high max v(d14) from=$&window_from to=$&window_to
meas tran d14_low min v(d14) from=$&window_from to=$&window_to
let d14_toggling = (d14_high gt half_supply) * (d14_low lt half_supply)

echo "steady_code = $&steady"
echo "steady_spread_lsb = $&steady_spread"
echo "overrange_recovery_lsb = $&overrange_recovery_lsb"
echo "overrange_high_code = $&overrange_high_code"
echo "overrange_low_code = $&overrange_low_code"
echo "d14_toggling = $&d14_toggling"
.endc
.end
