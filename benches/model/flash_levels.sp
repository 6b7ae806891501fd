STRAPIPE8 flash decision levels on slow input ramps, for the model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/flash.spice

* supplies and references
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
rvss vss 0 0.5
vrefp refp_source 0 1.15
rrefp refp_source refp 25
vrefn refn_source 0 0.65
rrefn refn_source refn 25

* sampling phase at 25 MHz, low for 20 ns while the flash evaluates
.param per=40n
.csparam per={per}
.csparam logic_supply={vddd}
vps ps_source 0 pulse({vddd} 0 2n 0.5n 0.5n 19.5n {per})
rps ps_source ps 50

* one flash for each level, each on its own ramp through 50 ohm a side. the ramp climbs 3 mV a
* cycle from 60 mV below the nominal level, so it moves 0.5 mV within a 7 ns decision
.param step=3m reach=60m
.csparam step={step}
.csparam reach={reach}
.param stop={(2*reach/step+1)*per}
.csparam stop={stop}
vlow low_ramp 0 pwl(0 {-0.25-reach} {stop} {-0.25-reach+step*stop/per})
vmid mid_ramp 0 pwl(0 {-reach} {stop} {-reach+step*stop/per})
vhigh high_ramp 0 pwl(0 {0.25-reach} {stop} {0.25-reach+step*stop/per})
.subckt ramp_drive ramp outp outn
vcm cm 0 0.9
ep sp cm ramp 0 0.5
rp sp outp 50
en sn cm ramp 0 -0.5
rn sn outn 50
.ends
xdrive_low low_ramp low_p low_n ramp_drive
xdrive_mid mid_ramp mid_p mid_n ramp_drive
xdrive_high high_ramp high_p high_n ramp_drive
xlow low_p low_n refp refn ps low_d0 low_d1 low_d2 vddd vss flash
xmid mid_p mid_n refp refn ps mid_d0 mid_d1 mid_d2 vddd vss flash
xhigh high_p high_n refp refn ps high_d0 high_d1 high_d2 vddd vss flash

.save v(low_d0) v(mid_d1) v(high_d2)

.control
set num_threads=1
tran 1n $&stop
let half = logic_supply / 2

* a level is the ramp's value as the flash starts to evaluate in the first cycle that reads above
let found_low = -1
let found_mid = -1
let found_high = -1
meas tran found_low when v(low_d0)=$&half rise=1
meas tran found_mid when v(mid_d1)=$&half rise=1
meas tran found_high when v(high_d2)=$&half rise=1
if found_low < 0 or found_mid < 0 or found_high < 0
  echo "error: a flash level lies outside its ramp"
else
  let decided_low = (floor(found_low / per) * per + 2.5e-9) / per
  let decided_mid = (floor(found_mid / per) * per + 2.5e-9) / per
  let decided_high = (floor(found_high / per) * per + 2.5e-9) / per
  let flash_low_v = -0.25 - reach + step * decided_low
  let flash_mid_v = -reach + step * decided_mid
  let flash_high_v = 0.25 - reach + step * decided_high
  echo "flash_low_v = $&flash_low_v"
  echo "flash_mid_v = $&flash_mid_v"
  echo "flash_high_v = $&flash_high_v"
end
.endc
.end
