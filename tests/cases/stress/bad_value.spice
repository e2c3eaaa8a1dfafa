* two nfet fingers on one island and a pfet with its channel along y

.subckt row D1 D2 D3 G1 G2 G3 S S3 VSUB VNW
X0 D1.t0 G1.t0 S.t0 VSUB.t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.25 pd=2.5 as=0.5 ps=3 w=1.0x l=0.25
X1 D2.t0 G2.t0 S.t1 VSUB.t1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.4 as=0.5 ps=3
+ w=1 l=0.3
X2 D3.t0 G3.t0 S3.t0 VNW.t0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.175 pd=1.7 as=0.25 ps=2 w=0.5 l=0.3
R0 D1 D1.t0 10.5
C0 D1 VSUB 0.5f
.ends
