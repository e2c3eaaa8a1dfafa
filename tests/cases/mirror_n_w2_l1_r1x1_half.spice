* mirror_n_w2_l1_r1x1_half: written by gen/netlist.tcl from the parameters of gen/mirror.tcl
.subckt mirror_n_w2_l1_r1x1_half G D2 S VSUB
XDUM1 VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XA2 G G S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XB3 D2 G S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XB4 D2 G S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XA5 G G S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XDUM6 VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends mirror_n_w2_l1_r1x1_half
