stage-3 amplifier in its amplify phase, loop gain at a feedback factor of 0.5 and in its own stage

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota_small.spice
.include ../cells/bias.spice
.include ../cells/comparator_quarter.spice
.include ../cells/mdac_small.spice
.include ../cells/phase_buffer.spice
.include ../cells/digit_decode.spice
.include ../cells/stage_small.spice

* stage-3 switch and capacitor sizes, and cf (1 - beta) at beta = 0.5, 50 ff
.param wn=2 wp=4 cunit=7.07 wreset=0.5 cshare=5

* input pair width of the amplifier, for its saturation replica
.param wpair=40

xdut sump sumn outp outn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_ota vss ota_small
xopen openp openn openoutp openoutn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_open vss ota_small

* next stage sampling
xnext outp outn nextoutp nextoutn refp refn vcm vcmi vbp vbn ph2 ph2 ph1 ph2 nextlo nexthi vdda vddd vss stage_small
xopennext openoutp openoutn opennextoutp opennextoutn refp refn vcm vcmi vbp vbn ph2 ph2 ph1 ph2 opennextlo opennexthi vdda vddd vss stage_small

* the next amplifiers' cmfb nodes get the same servo as the amplifier's own
bnextcm nextcm 0 v = max(0.3, min(1.5, 0.5 * (v(nextoutp) + v(nextoutn)) - v(vcm) + v(vbn)))
lnextcm nextcm xnext.xota.cmfb 1e12
bopennextcm opennextcm 0 v = max(0.3, min(1.5, 0.5 * (v(opennextoutp) + v(opennextoutn)) - v(vcm) + v(vbn)))
lopennextcm opennextcm xopennext.xota.cmfb 1e12

* starting guess for the next stages
.nodeset v(nextoutp)=0.9 v(nextoutn)=0.9 v(opennextoutp)=0.9 v(opennextoutn)=0.9
.nodeset v(xnext.xota.cmfb)=0.85 v(xnext.xota.xp)=0.6 v(xnext.xota.xn)=0.6
.nodeset v(xopennext.xota.cmfb)=0.85 v(xopennext.xota.xp)=0.6 v(xopennext.xota.xn)=0.6

.include $ROOT/benches/ota_loop.spice
