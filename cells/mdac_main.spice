.subckt mdac_main VINP VINN VOUTP VOUTN XP XN REFP REFN VCM VCMI S SB SE A AB SELP SELPB SELM SELMB SEL0 SEL0B VDDA VSS

* positive side capacitors, four 5 um units each in the common-centroid array
xcsp1 XP bsp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0  $ top plate on the summing node, drawn as identical units so that cs:cf is a count
xcsp2 XP bsp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcsp3 XP bsp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcsp4 XP bsp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfp1 XP bfp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0  $ same unit as cs
xcfp2 XP bfp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfp3 XP bfp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfp4 XP bfp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* input sampling
xsspn VINP S bsp VSS sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt, 6 and 12 um keep the sampling time constant under 0.5 ns at 0.9 v and ss_cold
xsspp VINP SB bsp VDDA sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsfpn VINP S bfp VSS sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsfpp VINP SB bfp VDDA sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* summing node reset
xsxp XP SE VCMI VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plain nmos at 0.5 v, small for low injection

* feedback
xfbpn bfp A VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbpp bfp AB VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference selection
xdpp bsp SELPB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ refp at 1.15 v needs only the pmos
xdmp bsp SELM REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ refn at 0.65 v needs only the nmos
xdzpn bsp SEL0 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdzpp bsp SEL0B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* negative side capacitors, four 5 um units each in the common-centroid array
xcsn1 XN bsn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0  $ top plate on the summing node, drawn as identical units so that cs:cf is a count
xcsn2 XN bsn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcsn3 XN bsn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcsn4 XN bsn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfn1 XN bfn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0  $ same unit as cs
xcfn2 XN bfn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfn3 XN bfn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcfn4 XN bfn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* input sampling
xssnn VINN S bsn VSS sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt, 6 and 12 um keep the sampling time constant under 0.5 ns at 0.9 v and ss_cold
xssnp VINN SB bsn VDDA sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsfnn VINN S bfn VSS sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsfnp VINN SB bfn VDDA sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* summing node reset
xsxn XN SE VCMI VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plain nmos at 0.5 v, small for low injection

* feedback
xfbnn bfn A VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbnp bfn AB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference selection
xdpn bsn SELP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmn bsn SELMB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdznn bsn SEL0 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdznp bsn SEL0B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
