.include $ROOT/benches/converter_analog.spice

* record timing, one place for every converter deck: the first recorded CLK edge (after a pre-roll
* of 8 cycles) and the delay from an edge to the corrected code of the sample taken there (4.75
* cycles of pipeline latency)
.param first_edge=850.25n
.param read_delay=475n
.csparam period={period}
.csparam first_edge={first_edge}
.csparam read_delay={read_delay}
.csparam logic_supply={vddd}

* reset
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rst_src rst_n 50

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
