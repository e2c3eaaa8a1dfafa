* hand-made lines in the format of the PDK's models_resistors.spice
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 345.8312
.ends sky130_fd_pr__res_high_po
