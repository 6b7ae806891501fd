.subckt phase_buffer IN OUT OUTB VDDD VSS

xi1n OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the pmos switch gates, about 0.1 pf
xi1p OUTB IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the nmos switch gates
xi2p OUT OUTB VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cwout OUT VSS 10f
cwoutb OUTB VSS 10f
.ends
