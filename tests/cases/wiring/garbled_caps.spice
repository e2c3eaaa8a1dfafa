* caparray_w1_l1_a2b2 with wiring capacitors of known values, garbled for tests/wiring.test
.subckt caparray_w1_l1_a2b2 A B BOT VSUB
XA1 A__t1 BOT__p1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
XA2 A__t2 BOT__p2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
XB3 B__t1 BOT__p1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
XB4 B__t2 BOT__p2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
R1 A A__t1 10
R2 A A__t2 10
C1 A__t1 BOT__p1 0.1f
C2 BOT__p2 A__t2 150a
C3 A BOT 0.0002p
C4 B__t1 BOT 0.5f
C5 A VSUB 3f
C6 B BOT__p2 lots
.ends caparray_w1_l1_a2b2
