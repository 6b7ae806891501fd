.param shift=0 target=0

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
rvss vss 0 0.5
vsupply vdda vdda_ota 0
vopensupply vdda vdda_open 0
vbiassupply vdda vdda_bias 0

* references
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vrefp refp_source 0 1.15
rrefp refp_source refp 25
vrefn refn_source 0 0.65
rrefn refn_source refn 25

* bias
ibias vdda ibias 20u
rbias vdda ibias 10meg
xbias ibias vbp vbn vcmi vdda_bias vss bias

* phases held in the amplify position: ph2 high, ph1 and sh low
vph1 ph1_source 0 0
rph1 ph1_source ph1 50
vph1b ph1b_source 0 {vddd}
rph1b ph1b_source ph1b 50
vph2 ph2_source 0 {vddd}
rph2 ph2_source ph2 50
vph2b ph2b_source 0 0
rph2b ph2b_source ph2b 50
vsh sh_source 0 0
rsh sh_source sh 50
vshb shb_source 0 {vddd}
rshb shb_source shb 50

* loop break on each output, a series source for voltage injection and a current source for current
* injection (Middlebrook's double injection), so the operating point is untouched
vbreakp feedp outp dc 0 ac 0.5
vbreakn feedn outn dc 0 ac 0.5 180
iinjectp 0 feedp dc 0 ac 0
iinjectn 0 feedn dc 0 ac 0 180

* feedback capacitors through the feedback switches, cf from outp returns to the inverting input
xfbpn feedbotp vddd feedp vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xfbpp feedbotp vss feedp vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xcfp sumn feedbotp sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xfbnn feedbotn vddd feedn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xfbnp feedbotn vss feedn vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xcfn sump feedbotn sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}

* sampling capacitors on vcm through the reference switches
xdzpn sampbotp vddd vcm vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdzpp sampbotp vss vcm vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xcsp sumn sampbotp sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xdznn sampbotn vddd vcm vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xdznp sampbotn vss vcm vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xcsn sump sampbotn sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}

* summing-node reset switches, open
xresetp sump vss vcmi vss sky130_fd_pr__nfet_01v8 w={wreset} l=0.15 ad={0.29*wreset} as={0.29*wreset} pd={2*wreset+0.58} ps={2*wreset+0.58}
xresetn sumn vss vcmi vss sky130_fd_pr__nfet_01v8 w={wreset} l=0.15 ad={0.29*wreset} as={0.29*wreset} pd={2*wreset+0.58} ps={2*wreset+0.58}

* estimated wire loads, bottom plates included
cwfeedbotp feedbotp vss 10f
cwfeedbotn feedbotn vss 10f
cwsampbotp sampbotp vss 10f
cwsampbotn sampbotn vss 10f
cwsump sump vss 3f
cwsumn sumn vss 3f

* open-loop copy of the amplifier. each output carries, besides the next stage, the feedback
* network's share at a feedback factor of 0.5, cf (1 - beta) behind the feedback switch, and the
* inputs are driven through a bias tee whose dc side nulls the output offset
xshfpn sharebotp vddd openoutp vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xshfpp sharebotp vss openoutp vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xsharep vss sharebotp sky130_fd_pr__cap_mim_m3_1 w={cshare} l={cshare}
xshfnn sharebotn vddd openoutn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xshfnp sharebotn vss openoutn vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xsharen vss sharebotn sky130_fd_pr__cap_mim_m3_1 w={cshare} l={cshare}
cwsharebotp sharebotp vss 10f
cwsharebotn sharebotn vss 10f
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0
cteep drivep openp 1
cteen driven openn 1
bopenservop openservop 0 v = v(vcmi) - 0.5 * (v(openoutp) - v(openoutn))
bopenservon openservon 0 v = v(vcmi) + 0.5 * (v(openoutp) - v(openoutn))
lopenservop openservop openp 1e12
lopenservon openservon openn 1e12
bopenservocm openservocm 0 v = max(0.3, min(1.5, 0.5 * (v(openoutp) + v(openoutn)) - v(vcm) + v(vbn)))
lopenservocm openservocm xopen.cmfb 1e12

* operating point servos, bench only. the summing nodes and the cmfb node have no dc path while
* the stage amplifies, so each gets its level through an inductor that is open at 10 hz and above.
* the cmfb servo imposes the steady state of the switched capacitors (cmfb = output common mode -
* vcm + vbn) and is clamped to keep the solver off a latched solution. the summing-node servo holds
* the differential output at target and the summing-node common mode at vcmi + shift.
bservop servop 0 v = v(vcmi) + shift - 0.5 * (v(outp) - v(outn) - target)
bservon servon 0 v = v(vcmi) + shift + 0.5 * (v(outp) - v(outn) - target)
lservop servop sump 1e12
lservon servon sumn 1e12
bservocm servocm 0 v = max(0.3, min(1.5, 0.5 * (v(outp) + v(outn)) - v(vcm) + v(vbn)))
lservocm servocm xdut.cmfb 1e12

* saturation margins, read from replicas driven by copies of the pair's and the tail's terminal
* voltages, because an extracted amplifier has its devices split into fingers and renumbered. one
* finger stands for the tail, since its finger count does not move vds or vdsat
ecopy_xp copy_xp 0 xdut.xp 0 1
ecopy_xn copy_xn 0 xdut.xn 0 1
ecopy_tail copy_tail 0 xdut.tail 0 1
ecopy_sump copy_sump 0 sump 0 1
ecopy_sumn copy_sumn 0 sumn 0 1
ecopy_vbp copy_vbp 0 vbp 0 1
ecopy_vdda copy_vdda 0 vdda_ota 0 1
xinp_replica copy_xp copy_sump copy_tail copy_tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
xinn_replica copy_xn copy_sumn copy_tail copy_tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
xtail_replica copy_tail copy_vbp copy_vdda copy_vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode loop probe, see the control block
vforce force 0 dc 0 ac 0
cforce force xdut.cmfb 1
cgroundp outp 0 1e-18
cgroundn outn 0 1e-18

* starting guess away from the servo's latched solutions
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)=0.85 v(xdut.xp)=0.6 v(xdut.xn)=0.6 v(vbn)=0.8 v(vbp)=0.6
+ v(openoutp)=0.9 v(openoutn)=0.9 v(xopen.cmfb)=0.85 v(xopen.xp)=0.6 v(xopen.xn)=0.6

.control
set num_threads=1
option noinit

* operating point over the summing-node common mode; figures are carried between plots in variables
set pair_margin = 1
set tail_margin = 1
foreach offset -0.1 0 0.1
  alterparam shift = $offset
  reset
  op
  let pair_here = min(@m.xinp_replica.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xinp_replica.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xinn_replica.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xinn_replica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_here = @m.xtail_replica.msky130_fd_pr__pfet_01v8[vds] - @m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]
  let pair_worst = min(pair_here, $pair_margin)
  let tail_worst = min(tail_here, $tail_margin)
  set pair_margin = "$&pair_worst"
  set tail_margin = "$&tail_worst"
end

* quiescent point. the supply current is read here, not from a transient, because the servos pin
* this point and nothing in the amplifier or the bias can latch
alterparam shift = 0
reset
op
let cm_offset = 0.5 * (v(outp) + v(outn)) - v(vcm)
let idd = i(vsupply)
let bias_idd = i(vbiassupply)
let idd_ma = idd * 1e3
echo "idd_ma = $&idd_ma"
let bias_ma = bias_idd * 1e3
echo "bias_ma = $&bias_ma"
let cm_offset_mv = cm_offset * 1e3
echo "cm_offset_mv = $&cm_offset_mv"
echo "vcmi_v = $&v(vcmi)"
echo "vbp_v = $&v(vbp)"
echo "vbn_v = $&v(vbn)"
echo "cmfb_v = $&v(xdut.cmfb)"
let pair_margin_mv = $pair_margin * 1e3
echo "pair_margin_mv = $&pair_margin_mv"
let tail_margin_mv = $tail_margin * 1e3
echo "tail_margin_mv = $&tail_margin_mv"

* output noise of the amplify phase, closed loop with the next stage's load, an estimate for the
* model from this small-signal analysis. it is integrated from 1 khz, one bin of a 4096-sample
* record, to 1 ghz, above which the next stage's sampling switch filters it
noise v(outp, outn) vbreakp dec 10 1k 1g
* the integrated noise plot is the current one after the analysis
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"

* open-loop gain at each end of the residue swing, output pins over input pins at 10 hz
set gain_min = 1e9
foreach level -0.5 0.5
  alterparam target = $level
  reset
  ac lin 1 10 10
  let gain_worst = min(mag((v(outp) - v(outn)) / (v(sump) - v(sumn))), $gain_min)
  set gain_min = "$&gain_worst"
end
alterparam target = 0
reset

* loop gain at a feedback factor of 0.5, t = 0.5 a(s), from the open-loop copy
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = 0.5
alter @vdriven[acphase] = 180
ac dec 20 10 10g
let loop = 0.5 * (v(openoutp) - v(openoutn)) / (v(openp) - v(openn))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag = 1 fall = 1
meas ac phase_at_ugf find loop_phase at = ugf
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"

* loop gain record for the datasheet
let loop_db = db(loop)
wrdata ota_loop_gain.txt loop_db loop_phase
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5

* the stage's own loop through its capacitors, voltage injection
ac dec 20 10 10g
set voltage_plot = $curplot
let gain_quiescent = mag((v(outp) - v(outn)) / (v(sump) - v(sumn)))[0]
let gain_worst = min(gain_quiescent, $gain_min)
let gain_db = db(gain_quiescent)
echo "gain_db = $&gain_db"
let gain_min_db = db(gain_worst)
echo "gain_min_db = $&gain_min_db"
let tv = -(v(outp) - v(outn)) / (v(feedp) - v(feedn))

* the stage network's feedback factor, the amplifier's own input included
let beta = mag((v(sumn) - v(sump)) / (v(feedp) - v(feedn)))

* current injection
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 20 10 10g
let iy = -(i(vbreakp) - i(vbreakn))
let ti = -iy / (iy + 1)

* Middlebrook: 1/(1 + t) = 1/(1 + tv) + 1/(1 + ti)
let tv = {$voltage_plot}.tv
let beta = {$voltage_plot}.beta
let stage_loop = (tv * ti - 1) / (tv + ti + 2)
let stage_mag = mag(stage_loop)
let stage_phase = 180 / pi * cph(stage_loop)
meas ac stage_ugf when stage_mag = 1 fall = 1
meas ac stage_phase_at_ugf find stage_phase at = stage_ugf
meas ac f_ten when stage_mag = 10 fall = 1
meas ac beta_at_ugf find beta at = stage_ugf
let stage_pm_deg = 180 + stage_phase_at_ugf
echo "stage_pm_deg = $&stage_pm_deg"
let stage_ugf_mhz = stage_ugf / 1e6
echo "stage_ugf_mhz = $&stage_ugf_mhz"
let beta_gbw_mhz = f_ten * 10 / 1e6
echo "beta_gbw_mhz = $&beta_gbw_mhz"
let beta_crossover = beta_at_ugf
echo "beta_crossover = $&beta_crossover"
meas ac beta_1khz find beta at = 1k

* common-mode loop, broken at the cmfb node. the node is forced, then forced again with both
* outputs grounded in ac. it is driven only through capacitors, so the second run gives its own
* admittance y, the returned voltage is v - i1 / y, and the loop gain is i1 / i2 - 1
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vforce[acmag] = 1
ac dec 20 10 10g
set force_plot = $curplot
alter cgroundp = 1
alter cgroundn = 1
ac dec 20 10 10g
let cm_loop = {$force_plot}.i(vforce) / i(vforce) - 1
let cm_loop_mag = mag(cm_loop)
let cm_loop_phase = 180 / pi * cph(cm_loop)
meas ac cm_ugf when cm_loop_mag = 1 fall = 1
meas ac cm_phase_at_ugf find cm_loop_phase at = cm_ugf
let cm_pm_deg = 180 + cm_phase_at_ugf
echo "cm_pm_deg = $&cm_pm_deg"
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
