STRAPIPE8 start-up of the bias and the common-mode loops from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice
.include $ROOT/cells/stage_small.spice

* every supply and pin ramps from 0 V in 1 us, so no pin is driven above an unpowered well
vdda vdda_src 0 pwl(0 0 1u {vdd})
rdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 1u {vddd})
rddd vddd_src vddd 0.5
vrefp refp_src 0 pwl(0 0 1u 1.15)
rrefp refp_src refp 25
vrefn refn_src 0 pwl(0 0 1u 0.65)
rrefn refn_src refn 25
vvcm vcm_src 0 pwl(0 0 1u 0.9)
rvcm vcm_src vcm 50
ibias 0 ibias pwl(0 0 1u 20u)
ribias ibias 0 10meg
rinp vcm_src inp 50
rinn vcm_src inn 50

* clock swing follows the digital supply
vclk_unit clk_unit 0 pulse(0 1 0 0.5n 0.5n 49.5n 100n)
bclk clk_src 0 v = v(vddd_src) * v(clk_unit)
rclk clk_src clk 50

xclk clk p1 p1e p2 p2e p1s p2s vddd 0 clockgen
xbias ibias vbp vbn vcmi vdda 0 bias
xs1 inp inn r1p r1n refp refn vcm vcmi vbp vbn p1 p1e p2 p1s d0 d1 vdda vddd 0 stage_main
xs2 r1p r1n r2p r2n refp refn vcm vcmi vbp vbn p2 p2e p1 p2s d2 d3 vdda vddd 0 stage_small
cload2p r2p 0 200f
cload2n r2n 0 200f

.save v(r1p) v(r1n) v(r2p) v(r2n) v(vcm) v(vcmi) v(vbp) v(vbn)

.control
set num_threads=1
tran 1n 3u

* stage_main amplifies until CLK rises at 3 us, stage_small until CLK falls at 2.95 us
let cm_main = (v(r1p) + v(r1n))/2 - v(vcm)
let cm_small = (v(r2p) + v(r2n))/2 - v(vcm)
meas tran main_error find cm_main at=2.999u
meas tran small_error find cm_small at=2.949u
meas tran vcmi_v find v(vcmi) at=2.999u
let main_cm_error_mv = abs(main_error) * 1000
let small_cm_error_mv = abs(small_error) * 1000
let errors = vector(2)
let errors[0] = main_cm_error_mv
let errors[1] = small_cm_error_mv
let cm_error_mv = vecmax(errors)
echo "main_cm_error_mv = $&main_cm_error_mv"
echo "small_cm_error_mv = $&small_cm_error_mv"
echo "vcmi_v = $&vcmi_v"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
