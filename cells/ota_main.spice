.subckt ota_main INP INN OUTP OUTN VCM VBP VBN PH1 PH1B PH2 PH2B SH SHB VDDA VSS
* junction areas and perimeters are those of the drawn fingers, which share their diffusions

* input stage
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=60 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 300 ua, 15 pmos bias units
xinp xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ well on the source keeps the drain headroom at ff_hot
xinn xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=14.5 as=14.5 pd=102.9 ps=102.9

* input stage loads, fixed part
xloadp xp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ 100 ua, ten fingers of the vbn diode
xloadn xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.29 as=0.29 pd=2.29 ps=2.29

* input stage loads, common-mode controlled part
xtrimp xp ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.174 as=0.145 pd=1.548 ps=1.29  $ 50 ua, l = 1 keeps the control pole fast
xtrimn xn ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.174 as=0.145 pd=1.548 ps=1.29

* common-mode control: cmfb steals current from the diode, which inverts the loop once more
xctrlsrc ctrl VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=12 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 60 ua, 3 pmos bias units
xctrldiode ctrl ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 ad=0.193 as=0.193 pd=1.72 ps=1.72  $ 30 ua, same fingers as the trim devices
xsteal ctrl cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.387 as=0.387 pd=3.053 ps=3.053  $ 30 ua at cmfb = vbn

* output stage
xdrivep OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ lvt, low gate level for the pair's drain
xdriven OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=14.5 as=14.5 pd=102.9 ps=102.9
xsourcep OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=50 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 250 ua, 12.5 pmos bias units
xsourcen OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=50 ad=0.725 as=0.725 pd=5.29 ps=5.29

* miller compensation
xzerop xp millerp VSS sky130_fd_pr__res_high_po_1p41 l=3.12  $ nulling resistor, about 1 kohm, puts the zero near the output pole
xzeron xn millern VSS sky130_fd_pr__res_high_po_1p41 l=3.12
xmillerp millerp OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pf
xmillern millern OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cmfb sensing capacitors
xsensep cmfb OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ 100 ff
xsensen cmfb OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* cmfb switched capacitors, across the sensing capacitors on ph1 and charged to vcm - vbn on ph2
* the switches are nmos alone because each switched node is near vcm once sh shorts the outputs.
* pmos halves added their larger channel charge to cmfb and pulled the output common mode 10 to 25 mv low
xswitchedp topp botp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 ff, a third of the error per cycle
xswitchedn topn botn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xs1bpn botp PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1bnn botn PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1tpn topp PH1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1tnn topn PH1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp cmfb PH1B cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ takes back the channel charge that the opening top switches leave on cmfb
xdummyn cmfb PH1B cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2bpn botp PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2bnn botn PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2tpn topp PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2tnn topn PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output short while the stage samples
xshortn OUTP SH OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshortp OUTP SHB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage short while the stage samples, so the input pair's drains start every amplify phase
* from one level and their gate-drain charge keeps no memory of the last residue
xshortfirst xp SH xn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
