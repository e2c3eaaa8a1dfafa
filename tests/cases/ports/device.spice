* extracted, a device
.subckt ring_ptap_6x3 VSUB
X0 VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends ring_ptap_6x3
