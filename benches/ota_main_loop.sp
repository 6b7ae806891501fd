stage-1 amplifier in its amplify-phase loop at a feedback factor of 0.5

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota_main.spice
.include ../cells/bias.spice
.include ../cells/comparator_quarter.spice

* stage-1 switch and capacitor sizes, the next stage is stage 2 of the same sizes
.param wn=4 wp=8 cunit=10 wreset=1

* input pair width of the amplifier, for its saturation replica
.param wpair=100

xdut sump sumn outp outn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_ota vss ota_main

.include $ROOT/benches/ota_loop.spice
