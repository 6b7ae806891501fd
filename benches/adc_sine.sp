STRAPIPE8 whole converter, 64-sample coherent sine at -1 dBFS
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/strapipe8.spice
.include $ROOT/benches/converter.spice

* four samples past the record, to show that the loops had settled before it
.param repeats=4
.include $ROOT/benches/sine_record.spice

* analog supply
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5

.end
