.subckt comparator_quarter INP INN REFP REFN EVAL ABOVE_N BELOW_N VDDD VSS

* triode input legs (Cho and Gray, A 10-bit, 20-MS/s, 35-mW Pipeline A/D Converter, section II.C)
* each leg is a string of four 6/0.9 signal units beside one reference string of four 1.5/0.9 units, which sets the
* level to 1/4 of REFP - REFN. the strings give the leg about 1.6 kohm, so it drops a few hundred mV
* while the latch discharges. series units stand in for a long channel, because the native models
* are binned only up to L = 0.908 um.
* the kit's mismatch models carry threshold mismatch only (no current-factor or oxide terms), so
* the offset figures of this cell rest on threshold mismatch alone.
xsignal_p_1 leg_p INP signal_p_1 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_p_2 signal_p_1 INP signal_p_2 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_p_3 signal_p_2 INP signal_p_3 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_p_4 signal_p_3 INP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreference_p_1 leg_p REFN reference_p_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_p_2 reference_p_1 REFN reference_p_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_p_3 reference_p_2 REFN reference_p_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_p_4 reference_p_3 REFN VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsignal_n_1 leg_n INN signal_n_1 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_n_2 signal_n_1 INN signal_n_2 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_n_3 signal_n_2 INN signal_n_3 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsignal_n_4 signal_n_3 INN VSS VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreference_n_1 leg_n REFP reference_n_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_n_2 reference_n_1 REFP reference_n_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_n_3 reference_n_2 REFP reference_n_3 VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreference_n_4 reference_n_3 REFP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58

* evaluation switches
* wide, so their threshold mismatch barely moves the split of the leg currents
xswitch_p foot_p EVAL leg_p VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xswitch_n foot_n EVAL leg_n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* latch
* the nmos pair refers its threshold mismatch to the input about 1.6 times, hence 16 um2 each.
* the pmos pair is lvt because pfet_01v8 leaves no overlap with the nmos pair at ss_cold and the
* latch then hangs. its length keeps its share of the offset near 1 mV.
xlatch_np latch_p latch_n foot_p VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_nn latch_n latch_p foot_n VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_pp latch_p latch_n VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlatch_pn latch_n latch_p VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reset high
xreset_p latch_p EVAL VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n latch_n EVAL VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* both latch nodes fall to about 0.75 V together before they part, so the first inverter trips
* low (lvt nmos against a plain pmos) to keep the winning side's output from glitching.
xbuffer_p_1p buffer_p latch_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_p_1n buffer_p latch_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_p_2p ABOVE_N buffer_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_p_2n ABOVE_N buffer_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_n_1p buffer_n latch_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n_1n buffer_n latch_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_n_2p BELOW_N buffer_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n_2n BELOW_N buffer_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator_quarter
