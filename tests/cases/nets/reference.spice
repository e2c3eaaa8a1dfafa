* pair_hand as the generator would write it
.subckt pair_hand DA DB GA GB S VSUB
XD1 DA VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XA2 DA GA S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XB3 DB GB S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XD4 DB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends pair_hand
