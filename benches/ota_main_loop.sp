stage-1 amplifier in its amplify phase, loop gain at a feedback factor of 0.5 and in its own stage

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota_main.spice
.include ../cells/bias.spice
.include ../cells/comparator_quarter.spice
.include ../cells/mdac_main.spice
.include ../cells/stage_core.spice
.include ../cells/phase_buffer.spice
.include ../cells/digit_decode.spice
.include ../cells/stage_main.spice

* stage-1 switch and capacitor sizes, and cf (1 - beta) at beta = 0.5, 100 ff
.param wn=4 wp=8 cunit=10 wreset=1 cshare=7.07

* input pair width of the amplifier, for its saturation replica
.param wpair=100

xdut sump sumn outp outn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_ota vss ota_main
xopen openp openn openoutp openoutn vcm vbp vbn ph1 ph1b ph2 ph2b sh shb vdda_open vss ota_main

* next stage sampling
xnext outp outn nextoutp nextoutn refp refn vcm vcmi vbp vbn ph2 ph2 ph1 ph2 nextlo nexthi vdda vddd vss stage_main
xopennext openoutp openoutn opennextoutp opennextoutn refp refn vcm vcmi vbp vbn ph2 ph2 ph1 ph2 opennextlo opennexthi vdda vddd vss stage_main

* the next amplifiers' cmfb nodes get the same servo as the amplifier's own. the node is xota_cmfb
* in the extracted core and xota.cmfb in its schematic, so each servo is tied to both names, and
* the name that does not exist is left as a node of its own
bnextcm nextcm 0 v = max(0.3, min(1.5, 0.5 * (v(nextoutp) + v(nextoutn)) - v(vcm) + v(vbn)))
lnextcm nextcm xnext.xcore.xota_cmfb 1e12
lnextcmschematic nextcm xnext.xcore.xota.cmfb 1e12
bopennextcm opennextcm 0 v = max(0.3, min(1.5, 0.5 * (v(opennextoutp) + v(opennextoutn)) - v(vcm) + v(vbn)))
lopennextcm opennextcm xopennext.xcore.xota_cmfb 1e12
lopennextcmschematic opennextcm xopennext.xcore.xota.cmfb 1e12

* starting guess for the next stages under both names; a nodeset on the absent one is ignored
.nodeset v(nextoutp)=0.9 v(nextoutn)=0.9 v(opennextoutp)=0.9 v(opennextoutn)=0.9
.nodeset v(xnext.xcore.xota_cmfb)=0.85 v(xnext.xcore.xota_xp)=0.6 v(xnext.xcore.xota_xn)=0.6
.nodeset v(xopennext.xcore.xota_cmfb)=0.85 v(xopennext.xcore.xota_xp)=0.6 v(xopennext.xcore.xota_xn)=0.6
.nodeset v(xnext.xcore.xota.cmfb)=0.85 v(xnext.xcore.xota.xp)=0.6 v(xnext.xcore.xota.xn)=0.6
.nodeset v(xopennext.xcore.xota.cmfb)=0.85 v(xopennext.xcore.xota.xp)=0.6 v(xopennext.xcore.xota.xn)=0.6

.include $ROOT/benches/ota_loop.spice
