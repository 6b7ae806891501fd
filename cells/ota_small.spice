.subckt ota_small INP INN OUTP OUTN VCM VBP VBN PH1 PH1B PH2 PH2B SH SHB VDDA VSS

* input stage
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=24 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 120 ua, 6 pmos bias units
xinp xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ well on the source keeps the drain headroom at ff_hot
xinn xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input stage loads, fixed part
xloadp xp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 ua, four fingers of the vbn diode
xloadn xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input stage loads, common-mode controlled part
xtrimp xp ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 ua, l = 1 keeps the control pole fast
xtrimn xn ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode control: cmfb steals current from the diode, which inverts the loop once more
xctrlsrc ctrl VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 20 ua, one pmos bias unit
xctrldiode ctrl ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 ua, same finger as the trim devices
xsteal ctrl cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 ua at cmfb = vbn

* output stage
xdrivep OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, low gate level for the pair's drain
xdriven OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsourcep OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=20 ad=0.725 as=0.725 pd=5.29 ps=5.29  $ 100 ua, 5 pmos bias units
xsourcen OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 m=20 ad=0.725 as=0.725 pd=5.29 ps=5.29

* miller compensation
xzerop xp millerp VSS sky130_fd_pr__res_high_po w=1 l=5  $ nulling resistor, about 2 kohm
xzeron xn millern VSS sky130_fd_pr__res_high_po w=1 l=5
xmillerp millerp OUTP sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ 0.4 pf
xmillern millern OUTN sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* cmfb sensing capacitors
xsensep cmfb OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 ff
xsensen cmfb OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb switched capacitors, across the sensing capacitors on ph1 and charged to vcm - vbn on ph2
* the switches are nmos alone because each switched node is near vcm once sh shorts the outputs.
* pmos halves added their larger channel charge to cmfb and pulled the output common mode 10 to 25 mv low
xswitchedp topp botp sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54  $ 25 ff, a third of the error per cycle
xswitchedn topn botn sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xs1bpn botp PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1bnn botn PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1tpn topp PH1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1tnn topn PH1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy cmfb PH1B cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ takes back the channel charge that the opening top switches leave on cmfb
xs2bpn botp PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2bnn botn PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2tpn topp PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2tnn topn PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output short while the stage samples
xshortn OUTP SH OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshortp OUTP SHB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage short while the stage samples, so the input pair's drains start every amplify phase
* from one level and their gate-drain charge keeps no memory of the last residue
xshortfirst xp SH xn VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads, mim bottom plates included
cwxp xp VSS 5f
cwxn xn VSS 5f
cwtail tail VSS 5f
cwctrl ctrl VSS 3f
cwcmfb cmfb VSS 3f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
cwbotp botp VSS 2f
cwbotn botn VSS 2f
.ends
