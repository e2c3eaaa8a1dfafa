* reference of row
.subckt row D2 D1 D3 G1 G2 G3 S S3 VSUB VNW
X1 D1 G1 S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.25
X2 D2 G2 S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.3
X3 D3 G3 S3 VNW sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.3
.ends
