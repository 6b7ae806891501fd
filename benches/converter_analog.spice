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

* clock; stage 1 samples on the falling edges at 50.25 ns + k 100 ns
.param period=100n
vclk clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50

xadc inp inn refp refn vcm ibias clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 strapipe8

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
