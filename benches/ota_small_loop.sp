stage-3 amplifier in its amplify-phase loop at a feedback factor of 0.5

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota_small.spice
.include ../cells/bias.spice
.include ../cells/comparator_quarter.spice

* stage-3 switch and capacitor sizes, the next stage is stage 4 of the same sizes
.param wn=2 wp=4 cunit=7.07 wreset=0.5

* input pair width of the amplifier, for its saturation replica
.param wpair=40

xdut sump sumn outp outn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_ota vss ota_small

.include $ROOT/benches/ota_loop.spice
