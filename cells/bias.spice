.subckt bias IBIAS VBP VBN VCMI VDDA VSS

* input diode and mirror into the pmos reference
xinput IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ one pmos bias unit, 20 ua, in the 5 um fingers of every pmos source so narrow-width effects track

* nmos reference, fed from vbp so the ota loads track the tail
xpmirror tailcopy VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29
xpaircopy VBN VCMI tailcopy VDDA sky130_fd_pr__pfet_01v8_lvt w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18  $ ota input device at its current density, so the mirror above sees the tail drop
xndiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two fingers, the unit of every ota load, also the cmfb reference

* summing-node level, a divider of vdda
xupper VDDA VCMI VSS sky130_fd_pr__res_high_po w=1 l=100  $ about 33 kohm
xlower VCMI VSS VSS sky130_fd_pr__res_high_po w=1 l=37  $ about 12.3 kohm

* decoupling
xdecvcmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pf, the summing nodes draw charge from vcmi every cycle
xdecvbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pf, vbp follows vdda
xdecvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pf

* estimated wire loads, mim bottom plates included
* the vcmi and vbn capacitors have their bottom plates on vss, so only vbp's adds a load (to vdda)
cwvbp VBP VSS 10f
cwvbn VBN VSS 10f
cwvcmi VCMI VSS 5f
cwvdda VDDA VSS 29f
.ends
