* an extraction without capacitors
.subckt caparray_w1_l1_a2b2 A B BOT VSUB
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 l=1 w=1
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R1 A A__t1 10
.ends caparray_w1_l1_a2b2
