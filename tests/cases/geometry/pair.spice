* hand-made annotated netlist of pair.mag
.subckt pair DA DB GA GB S VSUB
X0 VSUB.t1 VSUB.t2 VSUB.t3 VSUB.t4 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
X1 DA.t1 GA.t1 S.t1 VSUB.t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X2 S.t2 GB.t1 DB.t1 VSUB.t6 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X3 DB.t2 GB.t2 S.t3 VSUB.t7 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X4 S.t4 GA.t2 DA.t2 VSUB.t8 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X5 VSUB.t9 VSUB.t10 VSUB.t11 VSUB.t12 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
X6 VSUB.t13 VSUB.t14 VSUB.t15 VSUB.t16 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
X7 DB.t3 GB.t3 S.t5 VSUB.t17 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X8 S.t6 GA.t3 DA.t3 VSUB.t18 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X9 DA.t4 GA.t4 S.t7 VSUB.t19 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X10 S.t8 GB.t4 DB.t4 VSUB.t20 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X11 VSUB.t21 VSUB.t22 VSUB.t23 VSUB.t24 sky130_fd_pr__nfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
.ends pair
