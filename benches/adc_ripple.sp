STRAPIPE8 whole converter, 64-sample coherent sine with square ripple on the analog supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/strapipe8.spice
.include $ROOT/benches/converter.spice

* the spur needs the record alone
.param repeats=0
.include $ROOT/benches/sine_record.spice

* analog supply with 50 mVpp square ripple at 2.5 MHz, 1 ns edges
* the delay is the worst of a sweep over one clock period in 12.5 ns steps (design notes)
.param ripple_delay=50n
vdda vdda_dc 0 {vdd}
vripple vdda_src vdda_dc pulse(-25m 25m {ripple_delay} 1n 1n 199n 400n)
rdda vdda_src vdda 0.5

.end
