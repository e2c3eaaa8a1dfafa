* a kit whose resistor models lack metal5
.param tc1rl1= 6.045e-4
.param tc2rl1= -3.693e-7
.model sky130_fd_pr__res_generic_l1 r tc1 = {tc1rl1} tc2 = {tc2rl1} rsh = 12.8 tref = 30
