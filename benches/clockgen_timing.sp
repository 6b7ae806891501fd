STRAPIPE8 clock generator, phase order and gaps into the real phase buffers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5
vclk clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50

xclk clk p1 p1e p2 p2e p1s p2s vddd 0 clockgen

* each phase drives the local buffers of six stages and the flash, and 30 to 40 fF of wire
xb1a p1 p1a p1ab vddd 0 phase_buffer
xb1b p1 p1b p1bb vddd 0 phase_buffer
xb1c p1 p1c p1cb vddd 0 phase_buffer
xb1d p1 p1d p1db vddd 0 phase_buffer
xb1e p1 p1x p1xb vddd 0 phase_buffer
xb1f p1 p1y p1yb vddd 0 phase_buffer
xb1g p1 p1z p1zb vddd 0 phase_buffer
xb2a p2 p2a p2ab vddd 0 phase_buffer
xb2b p2 p2b p2bb vddd 0 phase_buffer
xb2c p2 p2c p2cb vddd 0 phase_buffer
xb2d p2 p2d p2db vddd 0 phase_buffer
xb2e p2 p2x p2xb vddd 0 phase_buffer
xb2f p2 p2y p2yb vddd 0 phase_buffer
xbe1a p1e p1ea p1eab vddd 0 phase_buffer
xbe1b p1e p1eb p1ebb vddd 0 phase_buffer
xbe1c p1e p1ec p1ecb vddd 0 phase_buffer
xbe2a p2e p2ea p2eab vddd 0 phase_buffer
xbe2b p2e p2eb p2ebb vddd 0 phase_buffer
xbe2c p2e p2ec p2ecb vddd 0 phase_buffer
xbs1a p1s p1sa p1sab vddd 0 phase_buffer
xbs1b p1s p1sb p1sbb vddd 0 phase_buffer
xbs1c p1s p1sc p1scb vddd 0 phase_buffer
xbs2a p2s p2sa p2sab vddd 0 phase_buffer
xbs2b p2s p2sb p2sbb vddd 0 phase_buffer
xbs2c p2s p2sc p2scb vddd 0 phase_buffer
cw1 p1 0 40f
cw2 p2 0 40f
cwe1 p1e 0 30f
cwe2 p2e 0 30f
cws1 p1s 0 30f
cws2 p2s 0 30f

.save v(vddd_src) v(clk) v(p1) v(p2) v(p1e) v(p2e) v(p1s) v(p2s) v(p1a)

.control
set num_threads=1
tran 10p 230n
meas tran supply find v(vddd_src) at=1n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* second full cycle: CLK falls at 160 ns, where stage 1 samples, and rises at 210 ns
meas tran clock_fall when v(clk)=$&half fall=2
meas tran p1e_fall when v(p1e)=$&half fall=2
meas tran p1_fall when v(p1)=$&half fall=2
meas tran p2_rise when v(p2)=$&half rise=2
meas tran clock_rise when v(clk)=$&half rise=3
meas tran p2e_fall when v(p2e)=$&half fall=3
meas tran p2_fall when v(p2)=$&half fall=3
meas tran p1_rise when v(p1)=$&half rise=3
meas tran p1e_rise when v(p1e)=$&half rise=3
meas tran p2e_rise when v(p2e)=$&half rise=2
meas tran p1s_rise when v(p1s)=$&half rise=3
meas tran p2s_rise when v(p2s)=$&half rise=2
meas tran edge trig v(p1a) val=$&low rise=3 targ v(p1a) val=$&high rise=3

let early_lead_ns = min((p1_fall - p1e_fall), (p2_fall - p2e_fall)) * 1e9

* an early phase closes its summing-node switch only once the stage's amplify phase has ended
let early_rise_gap_ns = min((p1e_rise - p2_fall), (p2e_rise - p1_fall)) * 1e9
let gap_12_ns = (p2_rise - p1_fall) * 1e9
let gap_21_ns = (p1_rise - p2_fall) * 1e9
let p1_fall_ns = (p1_fall - clock_fall) * 1e9
let p2_fall_ns = (p2_fall - clock_rise) * 1e9
let short_delay_ns = min((p1s_rise - p1_rise), (p2s_rise - p2_rise)) * 1e9

* a stage's output short must close only after the next stage's comparators, which fire as
* the other phase falls, have decided
let short_after_fire_ns = min((p1s_rise - p2_fall), (p2s_rise - p1_fall)) * 1e9
let edge_ns = edge * 1e9
echo "early_lead_ns = $&early_lead_ns"
echo "early_rise_gap_ns = $&early_rise_gap_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "short_delay_ns = $&short_delay_ns"
echo "short_after_fire_ns = $&short_after_fire_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
