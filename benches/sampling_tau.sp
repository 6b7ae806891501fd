STRAPIPE8 stage-1 sampling time constant at the bottom plates
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/stage_main.spice

* supplies, references and bias
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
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
xbias ibias vbp vbn vcmi vdda 0 bias

* ideal-edge phases into the stage's own phase buffers
* the early phase and the output short follow the sampling phase. the step comes in the second
* sampling phase, once the summing nodes have been reset and VCMI has taken back most of
* the charge of the first.
vsample sample_src 0 pulse(0 {vddd} 2n 10p 10p 48n 100n)
rsample sample_src sample 50
vamplify amplify_src 0 pulse({vddd} 0 0.5n 10p 10p 50n 100n)
ramplify amplify_src amplify 50

* 10 mV differential step at 0.9 V common mode, 50 ohm a side
vstep step 0 pwl(0 0 130n 0 130.01n 0.01)
einp inp_src vcm_src step 0 0.5
rinp inp_src inp 50
einn inn_src vcm_src step 0 -0.5
rinn inn_src inn 50

xstage inp inn outp outn refp refn vcm vcmi vbp vbn sample sample amplify sample dlo dhi vdda vddd 0 stage_main
cloadp outp 0 200f
cloadn outn 0 200f

* the switched-capacitor cmfb node has no dc path
.ic v(xstage.xcore.xota_cmfb)=0.85 v(outp)=0.9 v(outn)=0.9

.save v(xstage.xcore.xmdac_bsp) v(xstage.xcore.xmdac_bsn) v(xstage.xcore.xmdac_bfp) v(xstage.xcore.xmdac_bfn)

.control
set num_threads=1
tran 0.1n 148n

* 10 to 90 % of the differential bottom-plate step, on cs and on cf
let plate_s = v(xstage.xcore.xmdac_bsp) - v(xstage.xcore.xmdac_bsn)
let plate_f = v(xstage.xcore.xmdac_bfp) - v(xstage.xcore.xmdac_bfn)
meas tran start_s find plate_s at=129.9n
meas tran end_s find plate_s at=147n
meas tran start_f find plate_f at=129.9n
meas tran end_f find plate_f at=147n
let low_s = start_s + 0.1 * (end_s - start_s)
let high_s = start_s + 0.9 * (end_s - start_s)
let low_f = start_f + 0.1 * (end_f - start_f)
let high_f = start_f + 0.9 * (end_f - start_f)
meas tran rise_s trig plate_s val=$&low_s td=130n rise=1 targ plate_s val=$&high_s td=130n rise=1
meas tran rise_f trig plate_f val=$&low_f td=130n rise=1 targ plate_f val=$&high_f td=130n rise=1

let tau_s_ns = rise_s / ln(9) * 1e9
let tau_f_ns = rise_f / ln(9) * 1e9
let sampling_tau_ns = max(tau_s_ns, tau_f_ns)
echo "sampling_tau_cs_ns = $&tau_s_ns"
echo "sampling_tau_cf_ns = $&tau_f_ns"
echo "sampling_tau_ns = $&sampling_tau_ns"
.endc
.end
