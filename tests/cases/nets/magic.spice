* pair_hand with the pieces in magic's spelling, written by hand
* junction DA 0.5 and DB 0.3 um2, wiring DA 1.3, DB 0.75, GA 0.125 and
* GB 0.1875 fF, gate area 1.5 um2 with X0 and X3 as dummies
.subckt pair_hand DA DB GA GB S VSUB
X0 DA.t0 VSUB.t0 VSUB.t1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.2 as=0.3 ps=2.6 w=1 l=0.5
X1 S.t0 GA.t0 DA.t1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.4 ps=1.2 w=1 l=0.5
X2 DB.t0 GB.t0 S.t1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.25 pd=1.2 as=0.2 ps=1.2
+ w=2 l=0.5
X3 VSUB.t2 VSUB.t3 DB.t1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.05 ps=1.2 w=1 l=0.5
R0 DA DA.n0 10
R1 DA.n0 DA.t0 5
R2 DA.n0 DA.t1 5
R3 DB DB.t0 1k
R4 DB.t0 DB.t1 0.5k
R5 GA GA.t0 200
R6 GB GB.t0 200
R7 S S.t0 3
R8 S S.t1 3
R9 VSUB VSUB.t0 1meg
C0 DA.n0 DA.t1 0.5f
C1 DA.t0 DB.t1 0.25f
C2 DA VSUB 1e-15
C3 GA.t0 GB.t0 0.125f
C4 GA GA.t0 2f
C5 DB.t0 S 0.5fF
C6 GB.t0 a_5_7# 0.0625f
C7 DA.n0 0 0.03f
C8 DAB_1 DA.n0 0.02f
.ends
