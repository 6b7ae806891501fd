.subckt ota_main INP INN OUTP OUTN VCM VBP VBN PH1 PH1B PH2 PH2B SH SHB VDDA VSS

* input stage
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58  $ 300 ua, 15 pmos bias units
xinp xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58  $ well on the source keeps the drain headroom at ff_hot
xinn xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* input stage loads, fixed part
xloadp xp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 ua, ten fingers of the vbn diode
xloadn xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input stage loads, common-mode controlled part
xtrimp xp ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 ua, l = 1 keeps the control pole fast
xtrimn xn ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode control: cmfb steals current from the diode, which inverts the loop once more
xctrlsrc ctrl VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=2 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 60 ua, 3 pmos bias units
xctrldiode ctrl ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 30 ua, same fingers as the trim devices
xsteal ctrl cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 30 ua at cmfb = vbn

* output stage
xdrivep OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58  $ lvt, low gate level for the pair's drain
xdriven OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xsourcep OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=250 l=2 ad=72.5 as=72.5 pd=500.58 ps=500.58  $ 250 ua, 12.5 pmos bias units
xsourcen OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=250 l=2 ad=72.5 as=72.5 pd=500.58 ps=500.58

* miller compensation
xzerop xp millerp VSS sky130_fd_pr__res_high_po w=2 l=2  $ nulling resistor, about 520 ohm
xzeron xn millern VSS sky130_fd_pr__res_high_po w=2 l=2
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

* estimated wire loads, mim bottom plates included
cwxp xp VSS 5f
cwxn xn VSS 5f
cwtail tail VSS 5f
cwctrl ctrl VSS 3f
cwcmfb cmfb VSS 3f
cwoutp OUTP VSS 35f
cwoutn OUTN VSS 35f
cwbotp botp VSS 3f
cwbotn botn VSS 3f
.ends
