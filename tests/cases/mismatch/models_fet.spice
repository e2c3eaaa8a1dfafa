* hand-made subcircuits in the format of the PDK's models_fet.spice
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Mmain  d g s b nmain l = {l} w = {w}
* + deltox = sw_mm_tox_hv * AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Mmain  d g s b pmain l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5
