* four fingers of one pair device, with shared diffusion, two dummies, a mim array and a resistor,
* written in the form of Magic's capacitance-only extraction for tests/test_reduce_extracted.py
.subckt pair_cell INP OUT TAIL VSS
X0 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 OUT INP VSS sky130_fd_pr__res_high_po_2p85 l=3.12
X10 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
Cw0 OUT VSS 1.5e-15
Cw1 INP OUT 2e-17
.ends pair_cell
