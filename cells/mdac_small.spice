.subckt mdac_small VINP VINN VOUTP VOUTN XP XN REFP REFN VCM VCMI S SB SE A AB SELP SELPB SELM SELMB SEL0 SEL0B VDDA VSS

* positive side capacitors
xcsp XP bsp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ top plate on the summing node
xcfp XP bfp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* input sampling
xsspn VINP S bsp VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, sized for 0.9 v at ss_cold
xsspp VINP SB bsp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfpn VINP S bfp VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfpp VINP SB bfp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing node reset
xsxp XP SE VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ plain nmos at 0.5 v, small for low injection

* feedback
xfbpn bfp A VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpp bfp AB VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference selection
xdpp bsp SELPB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ refp at 1.15 v needs only the pmos
xdmp bsp SELM REFN VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ refn at 0.65 v needs only the nmos
xdzpn bsp SEL0 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdzpp bsp SEL0B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* negative side capacitors
xcsn XN bsn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ top plate on the summing node
xcfn XN bfn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* input sampling
xssnn VINN S bsn VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, sized for 0.9 v at ss_cold
xssnp VINN SB bsn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfnn VINN S bfn VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfnp VINN SB bfn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing node reset
xsxn XN SE VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ plain nmos at 0.5 v, small for low injection

* feedback
xfbnn bfn A VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbnp bfn AB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference selection
xdpn bsn SELP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmn bsn SELMB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdznn bsn SEL0 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdznp bsn SEL0B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, bottom plates included
cwbsp bsp VSS 6.8f
cwbsn bsn VSS 6.8f
cwbfp bfp VSS 6.8f
cwbfn bfn VSS 6.8f
cwXP XP VSS 3f
cwXN XN VSS 3f
.ends
