* old row of pair_abba_n_w1_l0p5_f2 on one diffusion, d a b b a d, sa and sb typed from the drawing
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=3.3
vdd vdd 0 {vdd}
vdr dr 0 {vdd*0.8}
vdif dif 0 0
vda dr da 0
vdb dr db 0
vga ga 0 {vdd/2}
egb gb ga dif 0 1
it s 0 20u

* strips 0.285 at the ends and 0.28 inside, fingers 0.5, row 4.97 um
xd1 da 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=0.285 sb=4.185
xa1 da ga s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=1.065 sb=3.405
xb1 db gb s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=1.845 sb=2.625
xb2 db gb s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=2.625 sb=1.845
xa2 da ga s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=3.405 sb=1.065
xd2 da 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 sa=4.185 sb=0.285

.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
dc vdif -0.01 0.01 0.0001
let d = i(vda) - i(vdb)
meas dc x when d=0
let o = x * 1000
echo "offset_sys_mv = $&o"
.endc
.end
