* pair_hand of magic.spice in the spelling of signoff extract
.subckt pair_hand DA DB GA GB S VSUB
X0 DA__label0xt0 VSUB__label5xt0 VSUB__label5xt1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.2 as=0.3 ps=2.6 w=1 l=0.5
X1 S__label4xt0 GA__label2xt0 DA__label0xt1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.4 ps=1.2 w=1 l=0.5
X2 DB__label1xt0 GB__label3xt0 S__label4xt1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.25 pd=1.2 as=0.2 ps=1.2
+ w=2 l=0.5
X3 VSUB__label5xt2 VSUB__label5xt3 DB__label1xt1 VSUB sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.05 ps=1.2 w=1 l=0.5
Rw0 DA DA__label0xn0 10
Rw1 DA__label0xn0 DA__label0xt0 5
Rw2 DA__label0xn0 DA__label0xt1 5
Rw3 DB DB__label1xt0 1k
Rw4 DB__label1xt0 DB__label1xt1 0.5k
Rw5 GA GA__label2xt0 200
Rw6 GB GB__label3xt0 200
Rw7 S S__label4xt0 3
Rw8 S S__label4xt1 3
Rw9 VSUB VSUB__label5xt0 1meg
Cw0 DA__label0xn0 DA__label0xt1 0.5f
Cw1 DA__label0xt0 DB__label1xt1 0.25f
Cw2 DA VSUB 1e-15
Cw3 GA__label2xt0 GB__label3xt0 0.125f
Cw4 GA GA__label2xt0 2f
Cw5 DB__label1xt0 S 0.5fF
Cw6 GB__label3xt0 a_5_7# 0.0625f
Cw7 DA__label0xn0 0 0.03f
Cw8 DAB_1 DA__label0xn0 0.02f
.ends
