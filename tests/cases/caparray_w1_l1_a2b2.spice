* caparray_w1_l1_a2b2: written by gen/netlist.tcl from the parameters of gen/caparray.tcl
.subckt caparray_w1_l1_a2b2 A B BOT VSUB
XDUM1 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM2 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM3 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM4 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM5 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XA6 A BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XB7 B BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM8 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM9 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XB10 B BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XA11 A BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM12 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM13 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM14 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM15 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XDUM16 VSUB VSUB sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends caparray_w1_l1_a2b2
