* digital supply and references through their real impedances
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

* record timing, one place for every converter deck: the clock period, the first recorded CLK
* edge (stage 1 samples on the falling edges at 50.25 ns + k 100 ns, after a pre-roll of 8 cycles)
* and the delay from an edge to the corrected code of the sample taken there (4.75 cycles of
* pipeline latency)
.param period=100n
.param first_edge=850.25n
.param read_delay=475n
.csparam period={period}
.csparam first_edge={first_edge}
.csparam read_delay={read_delay}
.csparam logic_supply={vddd}

* clock and reset
vclk clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rst_src rst_n 50

xadc inp inn refp refn vcm ibias clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 strapipe8

* correction logic, element 0 of each port list is the msb of the wrapper vector
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
aclk [clk rst_n] [clk_d rst_n_d] logic_in
adigits [d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] logic_in
.model correction_logic d_cosim simulation="$ROOT/build/cosim/correction_cosim.so"
acorrection [rst_n_d clk_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] correction_logic
.model logic_out dac_bridge out_low=0 out_high={vddd}
adout [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_out

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
.save i(vdda) i(vddd) v(vcm) v(vdda_src) v(vddd_src)
.save v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
.save v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)

* the switched-capacitor cmfb nodes have no dc path. starting them at their tt level with every
* ota output at vcm charges the sensing capacitors to their steady state, so the 8-cycle pre-roll
* only has to remove the corner's own offset. without the output levels the outputs started near
* the rail at ss_cold and were still 230 mV off at the first recorded sample. stages 1 and 2 run
* from the extracted core, whose nets keep their schematic path with underscores (xcore.xota_cmfb).
.ic v(xadc.xs1.xcore.xota_cmfb)=0.85 v(xadc.xs2.xcore.xota_cmfb)=0.85 v(xadc.xs3.xota.cmfb)=0.85
.ic v(xadc.xs4.xota.cmfb)=0.85 v(xadc.xs5.xota.cmfb)=0.85 v(xadc.xs6.xota.cmfb)=0.85
.ic v(xadc.r1p)=0.9 v(xadc.r1n)=0.9 v(xadc.r2p)=0.9 v(xadc.r2n)=0.9 v(xadc.r3p)=0.9 v(xadc.r3n)=0.9
.ic v(xadc.r4p)=0.9 v(xadc.r4n)=0.9 v(xadc.r5p)=0.9 v(xadc.r5n)=0.9 v(xadc.r6p)=0.9 v(xadc.r6n)=0.9

* klu takes a third less cpu time than sparse on the whole converter
.options klu

