* small inverter for the characterisation tests, written out with the kit's two devices
* and a few wiring resistors and capacitors; w and l are in micrometres (scale=1e-6)

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.n A.n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.p A.p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.m 160
R1 A.m A.n 150
R2 A.m A.p 230
R3 Y Y.n 150
R4 Y Y.p 240
C0 A VNB 0.15f
C1 A.m VNB 0.08f
C2 Y VNB 0.2f
C3 A Y 0.05f
C4 Y VPWR 0.12f
.ends
