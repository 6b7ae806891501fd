.subckt clockgen CLK P1 P1E P2 P2E P1S P2S VDDD VSS

* input buffer
xin0n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ small load on the clock pin
xin0p clkb CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xin1n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1p clki clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* phase 1 gate
xg1na a1 clki g1m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fires only once the other phase is down
xg1nb g1m x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1pa a1 clki VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1pb a1 x2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe1n e1i a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe1p e1i a1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* early phase 1 driver
xeb1n e1b e1i VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xeb1p e1b e1i VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeo1n P1E e1b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ seven local buffers and 0.1 pf of wire
xeo1p P1E e1b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* early-to-main delay
xde1an d1a e1i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the early lead
xde1ap d1a e1i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xde1bn p1i d1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xde1bp p1i d1a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase 1 driver
xpb1n p1b p1i VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb1p p1b p1i VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpo1n P1 p1b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1p P1 p1b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* non-overlap delay
xdg1an g1a p1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the gap
xdg1ap g1a p1b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdg1bn x1 g1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdg1bp x1 g1a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output short of phase 1
xds1an s1a p1i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds the short off while the next comparators decide
xds1ap s1a p1i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds1bn s1b s1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds1bp s1b s1a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds1cn s1c s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds1cp s1c s1b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds1dn s1d s1c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds1dp s1d s1c VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh1na s1n p1i sh1m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ falls with the main phase
xsh1nb sh1m s1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh1pa s1n p1i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh1pb s1n s1d VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xso1n P1S s1n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso1p P1S s1n VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 2 gate
xg2na a2 clkb g2m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fires only once the other phase is down
xg2nb g2m x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2pa a2 clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2pb a2 x1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2n e2i a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2p e2i a2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* early phase 2 driver
xeb2n e2b e2i VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xeb2p e2b e2i VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeo2n P2E e2b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ seven local buffers and 0.1 pf of wire
xeo2p P2E e2b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* early-to-main delay
xde2an d2a e2i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the early lead
xde2ap d2a e2i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xde2bn p2i d2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xde2bp p2i d2a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase 2 driver
xpb2n p2b p2i VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2p p2b p2i VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpo2n P2 p2b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2p P2 p2b VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* non-overlap delay
xdg2an g2a p2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the gap
xdg2ap g2a p2b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdg2bn x2 g2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdg2bp x2 g2a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output short of phase 2
xds2an s2a p2i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds the short off while the next comparators decide
xds2ap s2a p2i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds2bn s2b s2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds2bp s2b s2a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds2cn s2c s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds2cp s2c s2b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xds2dn s2d s2c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds2dp s2d s2c VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=2.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh2na s2n p2i sh2m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ falls with the main phase
xsh2nb sh2m s2d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh2pa s2n p2i VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsh2pb s2n s2d VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xso2n P2S s2n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso2p P2S s2n VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cwclkb clkb VSS 2f
cwclki clki VSS 2f
cwa1 a1 VSS 2f
cwa2 a2 VSS 2f
cwe1i e1i VSS 2f
cwe2i e2i VSS 2f
cwp1i p1i VSS 2f
cwp2i p2i VSS 2f
cwx1 x1 VSS 2f
cwx2 x2 VSS 2f
cws1d s1d VSS 2f
cws2d s2d VSS 2f
.ends
