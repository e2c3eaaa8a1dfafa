* pair_abba_n_w1_l0p5_f2: written by gen/netlist.tcl from the parameters of gen/pair.tcl
.subckt pair_abba_n_w1_l0p5_f2 DA DB GA GB S VSUB
XD1 VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XA2 DA GA S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XB3 DB GB S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XB4 DB GB S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XA5 DA GA S VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XD6 VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends pair_abba_n_w1_l0p5_f2
