* a capacitor array netlist whose substrate is not a port
.subckt caparray_w1_l1_a2b2 A B BOT
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C1 A BOT 0.1f
.ends caparray_w1_l1_a2b2
