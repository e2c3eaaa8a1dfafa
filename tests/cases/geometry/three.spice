* hand-made annotated netlist of three.mag
.subckt three DA DB DC GA GB GC S VNW
X0 VNW.t1 VNW.t2 DA.t1 VNW.t3 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
X1 DA.t2 GA.t1 S.t1 VNW.t4 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X2 S.t2 GB.t1 DB.t1 VNW.t5 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X3 DC.t1 GC.t1 S.t3 VNW.t6 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X4 S.t4 GC.t2 DC.t2 VNW.t7 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X5 DB.t2 GB.t2 S.t5 VNW.t8 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.25
X6 S.t6 GA.t2 DA.t3 VNW.t9 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.25 sb=0.05
X7 VNW.t10 VNW.t11 VNW.t12 VNW.t13 sky130_fd_pr__pfet_g5v0d10v5 w=0.2 l=0.1 sa=0.05 sb=0.05
.ends three
